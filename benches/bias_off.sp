hq bias: tail at code 15, then the current left once en falls
.include ../spice/hq_bias.spice
.include ../spice/hq_vco_core.spice
.include ../spice/hq_coupler.spice
.include ../spice/hq_latch.spice
.include ../spice/hq_buffer.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
* the blocks' own supply has its ammeter, so that the bench reference leg stays out of the off current
vip vdd vdd_ip 0
* en high at 1 ns and low again at 60 ns, once pbias has settled behind its filter
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd} 60n {vdd} 60.1n 0)
ren en_src en 1k
rrange range 0 1k
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias_src bench_reference
vpin ibias_src ibias 0

xbias vdd_ip 0 en range code0 code1 code2 code3 ibias pbias nbias vclk hq_bias

* LOADS
* the VCO core on pbias, its tank nodes held at 0 V through an ammeter as behind the grounded centre tap
xcore vdd_ip 0 pbias tank_p tank_n hq_vco_core
vtank_p tank_p 0 0
vtank_n tank_n 0 0
* the coupler and its two clock latches on vclk
xcoupler 0 vclk tank_p tank_n clk_p clk_n hq_coupler
xmaster vdd_ip 0 clk_p clk_n q_n q_p i_p i_n hq_latch
xslave vdd_ip 0 clk_n clk_p i_p i_n q_p q_n hq_latch
* the four buffer tails on nbias
xout0 vdd_ip 0 nbias i_p i_n out0_p out0_n hq_buffer
xout180 vdd_ip 0 nbias i_n i_p out180_p out180_n hq_buffer
xout90 vdd_ip 0 nbias q_p q_n out90_p out90_n hq_buffer
xout270 vdd_ip 0 nbias q_n q_p out270_p out270_n hq_buffer

.control
tran 0.1n 90n
let tail = i(vtank_p) + i(vtank_n)
meas tran tail_a avg tail from=55n to=60n > /dev/null
let tail_ma = 1000 * tail_a
let off_current = i(vip) + i(vpin)
meas tran off_a avg off_current from=85n to=90n > /dev/null
let off_ua = 1e6 * off_a
echo tail_ma = $&tail_ma
echo off_ua = $&off_ua
.endc
.end
