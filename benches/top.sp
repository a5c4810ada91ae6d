hunter_quad whole circuit from enable, code 15
.include ../spice/hunter_quad.spice
.include ../spice/hq_divider.spice
.include ../spice/hq_inductor.spice

.param range=0
.param noise_sigma=1u
.param latch_sigma=1u

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 1k
vrange range_src 0 {vdd*range}
rrange range_src range 1k
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k
* loop filter stand-in: mid-range control behind 10 kohm and 20 pF
vctrl vctrl_src 0 0.9
rctrl vctrl_src vctrl 10k
cctrl vctrl 0 20p

* REFERENCE CURRENT
.include reference.spice
* a pFET mirror from vdd, whose own 100 uA leg the supply current includes
xref vdd 0 ibias bench_reference

* TANK
xl tank_p tank_n 0 hq_inductor fq={2.1e9+0.4e9*range}
* band centre as a node voltage, since .control cannot read parameters
vfq fq 0 {2.1e9+0.4e9*range}
* seeded start-up noise, sized below from the tank's own noise density
inoise tank_p tank_n dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)
* the same across the master latch output, since without mismatch the divider would hold its symmetric state
ilatch xdut.i_p xdut.i_n dc 0 ac 1 trrandom(2 10p 0 {latch_sigma} 0)

xdut vdd 0 en range code0 code1 code2 code3 vctrl ibias tank_p tank_n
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
op
let fq = v(fq)
set band = $&fq
* the tank's equivalent parallel noise current at the band centre, with en still low
noise v(tank_p,tank_n) inoise lin 1 $band $band
* a held Gaussian of step ts has a one-sided density of 2 sigma^2 ts
let sigma = inoise_spectrum / sqrt(2 * 10e-12)
echo noise_a_rthz = $&inoise_spectrum
alterparam noise_sigma = $&sigma
noise v(xdut.i_p,xdut.i_n) ilatch lin 1 $band $band
let sigma = inoise_spectrum / sqrt(2 * 10e-12)
echo latch_noise_a_rthz = $&inoise_spectrum
alterparam latch_sigma = $&sigma
reset

save v(vdd) v(tank_p) v(tank_n) v(out0_p) v(out0_n) v(out90_p) v(out90_n)
+ v(out180_p) v(out180_n) v(out270_p) v(out270_n) i(vsup)
+ v(vctrl) v(xdut.xcore.cs) v(xdut.xrange.gate) v(xdut.xrange.sp) v(xdut.xrange.sn)
tran 5p 80n 0 5p
set numdgt=12
let supply_w = -v(vdd) * i(vsup)
meas tran supply_w_avg avg supply_w from=60n to=80n
let power_mw = 1000 * supply_w_avg
echo power_mw = $&power_mw

let tank = v(tank_p) - v(tank_n)
let out0 = v(out0_p) - v(out0_n)
let out90 = v(out90_p) - v(out90_n)
let out180 = v(out180_p) - v(out180_n)
let out270 = v(out270_p) - v(out270_n)
wrdata top.txt tank out0 out90 out180 out270 v(tank_p) v(tank_n)
wrdata stress.txt v(vctrl) v(xdut.xcore.cs) v(xdut.xrange.gate) v(xdut.xrange.sp) v(xdut.xrange.sn)
.endc
.end
