hunter_quad en falling after lock and rising again, code 15
.include ../spice/hunter_quad.spice
.include ../spice/hq_divider.spice
.include ../spice/hq_inductor.spice

.param range=0
.param noise_sigma=1u
.param latch_sigma=1u

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
* the IP's supply pin has its own ammeter, so that the bench reference leg stays out of the off current
vip vdd vdd_ip 0
* en high at 1 ns, low at 50 ns, high again at 66 ns
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd} 50n {vdd} 50.1n 0 66n 0 66.1n {vdd})
ren en_src en 1k
vrange range_src 0 {vdd*range}
rrange range_src range 1k
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k
vctrl vctrl_src 0 0.9
rctrl vctrl_src vctrl 10k
cctrl vctrl 0 20p

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias_src bench_reference
vpin ibias_src ibias 0

* TANK
xl tank_p tank_n 0 hq_inductor fq={2.1e9+0.4e9*range}
vfq fq 0 {2.1e9+0.4e9*range}
inoise tank_p tank_n dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)
ilatch xdut.i_p xdut.i_n dc 0 ac 1 trrandom(2 10p 0 {latch_sigma} 0)

xdut vdd_ip 0 en range code0 code1 code2 code3 vctrl ibias tank_p tank_n
+ out0_p out0_n out90_p out90_n out180_p out180_n out270_p out270_n hunter_quad

* OUTPUT LOADS
cl0p out0_p 0 40f
cl0n out0_n 0 40f
cl90p out90_p 0 40f
cl90n out90_n 0 40f
cl180p out180_p 0 40f
cl180n out180_n 0 40f
cl270p out270_p 0 40f
cl270n out270_n 0 40f

.control
* START-UP NOISE
op
let fq = v(fq)
set band = $&fq
noise v(tank_p,tank_n) inoise lin 1 $band $band
let sigma = inoise_spectrum / sqrt(2 * 10e-12)
alterparam noise_sigma = $&sigma
noise v(xdut.i_p,xdut.i_n) ilatch lin 1 $band $band
let sigma = inoise_spectrum / sqrt(2 * 10e-12)
alterparam latch_sigma = $&sigma
reset

save v(tank_p) v(tank_n) v(out0_p) v(out0_n) v(out90_p) v(out90_n)
+ v(out180_p) v(out180_n) v(out270_p) v(out270_n) v(ibias) i(vip) i(vpin)
tran 5p 120n 0 5p

* DISABLED
* taken over the last 5 ns before en rises, once the tank and the bias lines have settled
let off_current = i(vip) + i(vpin)
meas tran off_a avg off_current from=61n to=66n > /dev/null
meas tran pin_avg avg v(ibias) from=61n to=66n > /dev/null
meas tran off_tank_pp pp v(tank_p) from=61n to=66n > /dev/null
let off_ua = 1e6 * off_a
let pin_v = pin_avg
let off_tank_mv = 500 * off_tank_pp
echo off_ua = $&off_ua
echo pin_v = $&pin_v
echo off_tank_mv = $&off_tank_mv

set numdgt=12
let tank = v(tank_p) - v(tank_n)
let out0 = v(out0_p) - v(out0_n)
let out90 = v(out90_p) - v(out90_n)
let out180 = v(out180_p) - v(out180_n)
let out270 = v(out270_p) - v(out270_n)
wrdata enable.txt tank out0 out90 out180 out270
.endc
.end
