hq varactor: large-signal capacitance per side at both ends of vctrl
.include ../spice/hq_varactor.spice

.param vc=0.9

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl 10k
cfilt vctrl 0 20p

* DIFFERENTIAL DRIVE
* 0.4 V peak per side about 0 V, the tank's own level, behind 10 ohm a side
vp drive_p 0 dc 0 sin(0 0.4 2.1e9)
vn drive_n 0 dc 0 sin(0 -0.4 2.1e9)
rp drive_p tank_p 10
rn drive_n tank_n 10

xvar vdd tank_p tank_n vctrl hq_varactor

.control
* fundamental of the current into tank_p against that of its voltage, over the last four periods
let w = 2 * pi * 2.1e9
let t0 = 4 / 2.1e9
let t1 = 8 / 2.1e9
foreach v 0.3 1.5
  alterparam vc = $v
  reset
  tran 1p 3.81n 0 1p
  let i = (v(drive_p) - v(tank_p)) / 10
  let ws = sin(w * time)
  let wc = cos(w * time)
  let isn = i * ws
  let icn = i * wc
  let vsn = v(tank_p) * ws
  let vcn = v(tank_p) * wc
  meas tran isum integ isn from=$&t0 to=$&t1 > /dev/null
  meas tran icsum integ icn from=$&t0 to=$&t1 > /dev/null
  meas tran vssum integ vsn from=$&t0 to=$&t1 > /dev/null
  meas tran vcsum integ vcn from=$&t0 to=$&t1 > /dev/null
  * C = Im(I / V) / w, with I = Is + j Ic and V = Vs + j Vc
  let c = 1e12 * (icsum * vssum - isum * vcsum) / (vssum * vssum + vcsum * vcsum) / w
  if $v = 0.3
    set c_low = "$&c"
  else
    set c_high = "$&c"
  end
  destroy all
end
let span = $c_high - $c_low
echo c_low_pf = $c_low
echo c_high_pf = $c_high
echo span_pf = $&span
.endc
.end
