hq vco core: pair transconductance at the tail current of code 15, range 0
.include ../spice/hq_vco_core.spice
.include ../spice/hq_bias.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ren vdd en 1k
rrange range 0 1k
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias bench_reference

xbias vdd 0 en range code0 code1 code2 code3 ibias pbias nbias vclk hq_bias
xcore vdd 0 pbias tank_p tank_n hq_vco_core

* TANK NODES
* held at 0 V as behind the grounded centre tap; the probe on tank_n is xmp1's gate
vp tank_p 0 dc 0 ac 0
vn tank_n 0 dc 0 ac 1
* holds the common source still at the probe frequency, so that xmp1 sees its gate alone
cbypass xcore.cs 0 1u

.control
op
let tail_ma = 1000 * (i(vp) + i(vn))
echo tail_ma = $&tail_ma
* a rising pFET gate lowers the drain current that flows into vp
ac lin 1 1e6 1e6
let gm_ms = -1000 * real(i(vp))
echo gm_ms = $&gm_ms
.endc
.end
