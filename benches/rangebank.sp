hq rangebank: on-state Q and the range step per side at the low band centre
.include ../spice/hq_rangebank.spice

.param range=0

* SUPPLY AND RANGE
vsup vdd 0 {vdd}
vrange range_src 0 {vdd*range}
rrange range_src range 1k

* DIFFERENTIAL DRIVE
* the tank nodes sit at 0 V DC, as behind the grounded inductor centre tap
vp drive_p 0 dc 0 ac 0.5
vn drive_n 0 dc 0 ac 0.5 180
rp drive_p tank_p 10
rn drive_n tank_n 10

xrange vdd 0 tank_p tank_n range hq_rangebank

.control
* admittance across the tank at 2.1 GHz; range 0 turns the switch on
foreach r 0 1
  alterparam range = $r
  reset
  ac lin 1 2.1e9 2.1e9
  let y = (v(drive_p) - v(tank_p)) / 10 / (v(tank_p) - v(tank_n))
  let cside = 1e12 * 2 * imag(y) / (2 * pi * 2.1e9)
  let q = imag(y) / real(y)
  if $r = 0
    set q_on = "$&q"
    set c_on = "$&cside"
  else
    set q_off = "$&q"
    set c_off = "$&cside"
  end
  destroy all
end

let step_pf = $c_on - $c_off
echo q_on = $q_on
echo q_off = $q_off
echo c_on_pf = $c_on
echo c_off_pf = $c_off
echo step_pf = $&step_pf
.endc
.end
