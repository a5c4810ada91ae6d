hq_latch pair as the divider, differential output amplitude when clocked through the coupler
.include ../spice/hq_divider.spice
.include ../spice/hq_coupler.spice
.include ../spice/hq_bias.spice
.include ../spice/hq_buffer.spice

.param fin=2.5e9
.param drive=0.3

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias bench_reference

* TANK DRIVE
* peak per side, open circuit, behind 100 ohm per side
vtp tank_p_src 0 sin(0 {drive} {fin})
vtn tank_n_src 0 sin(0 {-drive} {fin})
rtp tank_p_src tank_p 100
rtn tank_n_src tank_n 100

* SYMMETRY BREAK
ikick 0 i_p pulse(0 20u 12n 50p 50p 100p 1)

* CLOCK PATH AND LATCHES
xbias vdd 0 en range vdd vdd vdd vdd ibias pbias nbias vclk hq_bias
xdivider vdd 0 vclk tank_p tank_n i_p i_n q_p q_n hq_divider

* NEXT STAGE
xout0 vdd 0 nbias i_p i_n out0_p out0_n hq_buffer
xout180 vdd 0 nbias i_n i_p out180_p out180_n hq_buffer
xout90 vdd 0 nbias q_p q_n out90_p out90_n hq_buffer
xout270 vdd 0 nbias q_n q_p out270_p out270_n hq_buffer
cl0p out0_p 0 40f
cl0n out0_n 0 40f
cl90p out90_p 0 40f
cl90n out90_n 0 40f
cl180p out180_p 0 40f
cl180n out180_n 0 40f
cl270p out270_p 0 40f
cl270n out270_n 0 40f

.save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n)

.control
tran 2p 52n 40n 2p
let tank = v(tank_p) - v(tank_n)
let latch_i = v(i_p) - v(i_n)
let latch_q = v(q_p) - v(q_n)
set numdgt=12
wrdata latch.txt tank latch_i latch_q
.endc
.end
