hq stress: device voltages at code 0 and the top of vctrl
.include ../spice/hq_bias.spice
.include ../spice/hq_vco_core.spice
.include ../spice/hq_varactor.spice
.include ../spice/hq_capbank.spice
.include ../spice/hq_rangebank.spice
.include ../spice/hq_coupler.spice
.include ../spice/hq_divider.spice
.include ../spice/hq_latch.spice
.include ../spice/hq_inductor.spice

.param range=0

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 {vdd*range}
rrange range_src range 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k

* LOOP FILTER
vctrl vctrl_src 0 1.5
rctrl vctrl_src vctrl 10k
cfilt vctrl 0 20p

* REFERENCE CURRENT
ib 0 ibias 100u
rb 0 ibias 1meg

* OSCILLATOR AND TANK
xbias vdd 0 en range ibias pbias nbias vclk hq_bias
xcore vdd 0 pbias tank_p tank_n hq_vco_core
xvaractor vdd tank_p tank_n vctrl hq_varactor
xbank vdd 0 tank_p tank_n code0 code1 code2 code3 hq_capbank
xrange vdd 0 tank_p tank_n range hq_rangebank
xl tank_p tank_n 0 hq_inductor fq={2.1e9+0.4e9*range}
cw_bus_p tank_p 0 60f
cw_bus_n tank_n 0 60f

* DIVIDER LOAD
xcoupler 0 vclk tank_p tank_n clk_p clk_n hq_coupler
xdivider vdd 0 clk_p clk_n i_p i_n q_p q_n hq_divider

* START-UP KICK
ikick tank_n tank_p pulse(0 2m 0.2n 20p 20p 100p 1)

.save v(vdd) v(tank_p) v(tank_n) v(vctrl) v(xcore.cs)
+ v(xbank.s0p) v(xbank.s0n) v(xbank.s1p) v(xbank.s1n) v(xbank.s2p) v(xbank.s2n) v(xbank.s3p) v(xbank.s3n)
+ v(xbank.g0) v(xbank.g1) v(xbank.g2) v(xbank.g3) v(xrange.sp) v(xrange.sn) v(xrange.gate)

.control
* only the settled window from 6 ns is kept
tran 5p 14n 6n 5p

* TANK AMPLITUDE
let tank_p_mv = 500 * (vecmax(v(tank_p)) - vecmin(v(tank_p)))
let tank_n_mv = 500 * (vecmax(v(tank_n)) - vecmin(v(tank_n)))
let tank_mv = tank_p_mv
if tank_n_mv < tank_p_mv
  let tank_mv = tank_n_mv
end

* OFF SWITCHES
* a switch counts as off when its gate sits in the lower half of the supply
let half = 0.5 * mean(v(vdd))
let switch_v = 0
foreach bit 0 1 2 3
  set gate = xbank.g{$bit}
  if mean(v($gate)) < half
    foreach side p n
      set node = xbank.s{$bit}{$side}
      let peak = vecmax(abs(v($node) - v($gate)))
      if peak > switch_v
        let switch_v = peak
      end
    end
  end
end
if mean(v(xrange.gate)) < half
  foreach node xrange.sp xrange.sn
    let peak = vecmax(abs(v($node) - v(xrange.gate)))
    if peak > switch_v
      let switch_v = peak
    end
  end
end

* VARACTOR OXIDE
let varactor_v = vecmax(abs(v(tank_p) - v(vctrl)))
let peak = vecmax(abs(v(tank_n) - v(vctrl)))
if peak > varactor_v
  let varactor_v = peak
end

* PAIR
let pair_v = vecmax(abs(v(tank_p) - v(tank_n)))
foreach node tank_p tank_n
  let peak = vecmax(abs(v(xcore.cs) - v($node)))
  if peak > pair_v
    let pair_v = peak
  end
end

echo tank_mv = $&tank_mv
echo switch_v = $&switch_v
echo varactor_v = $&varactor_v
echo pair_v = $&pair_v
.endc
.end
