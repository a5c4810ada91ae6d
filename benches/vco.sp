hq vco core and tank from enable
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
.param code=15
.param vc=0.9

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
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
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl 10k
cfilt vctrl 0 20p

* REFERENCE CURRENT
ib 0 ibias 100u
rb 0 ibias 1meg

* OSCILLATOR AND TANK
xbias vdd 0 en range ibias pbias nbias vclk hq_bias
* own supply for the core, so the tail current reads alone
vcore vdd_core 0 {vdd}
xcore vdd_core 0 pbias tank_p tank_n hq_vco_core
xvaractor vdd tank_p tank_n vctrl hq_varactor
xbank vdd 0 tank_p tank_n code0 code1 code2 code3 hq_capbank
xrange vdd 0 tank_p tank_n range hq_rangebank
xl tank_p tank_n 0 hq_inductor fq={2.1e9+0.4e9*range}
* tank bus between the blocks, as estimated in the top level
cw_bus_p tank_p 0 60f
cw_bus_n tank_n 0 60f

* DIVIDER LOAD
xcoupler 0 vclk tank_p tank_n clk_p clk_n hq_coupler
xdivider vdd 0 clk_p clk_n i_p i_n q_p q_n hq_divider

* START-UP KICK
* devices are silent in transient, so a short differential pulse starts the tank once the tail conducts
ikick tank_n tank_p pulse(0 2m 20n 20p 20p 100p 1)

.save v(tank_p) v(tank_n) i(vcore)

.tran 5p 200n 0 5p
.meas tran t_start when v(tank_p)=v(tank_n) rise=1 from=185n
.meas tran t_stop when v(tank_p)=v(tank_n) rise=21 from=185n
.meas tran freq_mhz param='20/(t_stop-t_start)/1e6'
.meas tran tank_max max v(tank_p) from=185n to=200n
.meas tran tank_min min v(tank_p) from=185n to=200n
.meas tran tank_mv param='500*(tank_max-tank_min)'
.meas tran tail_avg avg i(vcore) from=185n to=200n
.meas tran tail_ma param='-1000*tail_avg'
.meas tran t_swing when v(tank_p)=0.25 rise=1
.meas tran start_ns param='1e9*(t_swing-1.1e-9)'
.end
