.include ../spice/hq_bias.spice
.include ../spice/hq_vco_core.spice
.include ../spice/hq_varactor.spice
.include ../spice/hq_capbank.spice
.include ../spice/hq_rangebank.spice
.include ../spice/hq_coupler.spice
.include ../spice/hq_divider.spice
.include ../spice/hq_latch.spice
.include ../spice/hq_buffer.spice
.include ../spice/hq_inductor.spice

.param range=0
.param code=8
.param vc=0.9

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
* en is held high so that every run starts from a biased operating point, because pbias settles slowly behind its filter
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 {vdd*range}
rrange range_src range 1k
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*floor(code/8)}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* LOOP FILTER
* the filter capacitor holds vctrl while the varactors pump charge at start-up
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl 10k
cfilt vctrl 0 20p

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias bench_reference

* OSCILLATOR AND TANK
xbias vdd 0 en range code0 code1 code2 code3 ibias pbias nbias vclk hq_bias
xcore vdd 0 pbias tank_p tank_n hq_vco_core
xvaractor vdd tank_p tank_n vctrl hq_varactor
xbank vdd 0 tank_p tank_n code0 code1 code2 code3 hq_capbank
xrange vdd 0 tank_p tank_n range hq_rangebank
xl tank_p tank_n 0 hq_inductor fq={2.1e9+0.4e9*range}
* tank bus between the blocks, as estimated in the top level
cw_bus_p tank_p 0 60f
cw_bus_n tank_n 0 60f

* DIVIDER LOAD
xdivider vdd 0 vclk tank_p tank_n i_p i_n q_p q_n hq_divider

* OUTPUT BUFFERS
* Their running tails pull nbias down by about 10 mV at ss_cold and so set the VCO tail, so they stay in.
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

* START-UP KICKS
ikick tank_n tank_p pulse(0 2m 0.2n 20p 20p 100p 1)
* the divider must run, not hold its symmetric state, so that its clock gates load the tank as they do in use
ikickdiv 0 i_p pulse(0 20u 1n 50p 50p 100p 1)
