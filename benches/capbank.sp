hq capbank: on-state Q and capacitance per side at the low band centre
.include ../spice/hq_capbank.spice

.param code=15

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*floor(code/8)}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* DIFFERENTIAL DRIVE
* the tank nodes sit at 0 V DC, as behind the grounded inductor centre tap
vp drive_p 0 dc 0 ac 0.5
vn drive_n 0 dc 0 ac 0.5 180
rp drive_p tank_p 10
rn drive_n tank_n 10

xbank vdd 0 tank_p tank_n code0 code1 code2 code3 hq_capbank

.control
* admittance across the tank at 2.1 GHz, from the current through the drive resistor
foreach c 15 0
  alterparam code = $c
  reset
  ac lin 1 2.1e9 2.1e9
  let y = (v(drive_p) - v(tank_p)) / 10 / (v(tank_p) - v(tank_n))
  let cside = 1e12 * 2 * imag(y) / (2 * pi * 2.1e9)
  let q = imag(y) / real(y)
  if $c = 15
    set q_on = "$&q"
    set c_on = "$&cside"
  else
    set q_off = "$&q"
    set c_off = "$&cside"
  end
  destroy all
end

let step_ff = 1000 * ($c_on - $c_off) / 15
echo q_on = $q_on
echo q_off = $q_off
echo c_on_pf = $c_on
echo c_off_pf = $c_off
echo step_ff = $&step_ff
.endc
.end
