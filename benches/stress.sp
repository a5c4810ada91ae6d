hq stress: tank peaks and device voltages over range, code and vctrl
.include tank_rig.spice

.save v(vdd) v(tank_p) v(tank_n) v(vctrl) v(xcore.cs)
+ v(xbank.s0p) v(xbank.s0n) v(xbank.s1p) v(xbank.s1n) v(xbank.s2p) v(xbank.s2n) v(xbank.s3p) v(xbank.s3n)
+ v(xbank.g0) v(xbank.g1) v(xbank.g2) v(xbank.g3) v(xrange.sp) v(xrange.sn) v(xrange.gate)

.control
* The amplitude overshoots after the kick and takes about 20 ns to settle at ss_cold.
tran 5p 28n 20n 5p

* TANK PEAKS AND AMPLITUDE
* The tank is not symmetric about ground, so the peaks are bounded apart from the amplitude.
let peak_pos_mv = 1000 * vecmax(v(tank_p))
let peak = 1000 * vecmax(v(tank_n))
if peak > peak_pos_mv
  let peak_pos_mv = peak
end
let peak_neg_mv = -1000 * vecmin(v(tank_p))
let peak = -1000 * vecmin(v(tank_n))
if peak > peak_neg_mv
  let peak_neg_mv = peak
end
let tank_p_mv = 500 * (vecmax(v(tank_p)) - vecmin(v(tank_p)))
let tank_n_mv = 500 * (vecmax(v(tank_n)) - vecmin(v(tank_n)))
let tank_mv = tank_p_mv
if tank_n_mv < tank_p_mv
  let tank_mv = tank_n_mv
end

* FREQUENCY
* printed so that a sweep of the code can show the frequency falling at every step
meas tran ta when v(tank_p)=v(tank_n) rise=1 > /dev/null
meas tran tb when v(tank_p)=v(tank_n) rise=9 > /dev/null
let freq_mhz = 8e-6 / (tb - ta)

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

echo peak_pos_mv = $&peak_pos_mv
echo peak_neg_mv = $&peak_neg_mv
echo tank_mv = $&tank_mv
echo switch_v = $&switch_v
echo varactor_v = $&varactor_v
echo pair_v = $&pair_v
echo freq_mhz = $&freq_mhz
.endc
.end
