.subckt hunter_quad vdd vss en range code0 code1 code2 code3 vctrl ibias tank_p tank_n
+ out0_p out0_n out90_p out90_n out180_p out180_n out270_p out270_n

* BIAS
xbias vdd vss en range code0 code1 code2 code3 ibias pbias nbias vclk hq_bias

* OSCILLATOR AND TANK
xcore vdd vss pbias tank_p tank_n hq_vco_core
xvaractor vdd tank_p tank_n vctrl hq_varactor
xbank vdd vss tank_p tank_n code0 code1 code2 code3 hq_capbank
xrange vdd vss tank_p tank_n range hq_rangebank

* DIVIDER
xdivider vdd vss vclk tank_p tank_n i_p i_n q_p q_n hq_divider

* OUTPUT BUFFERS
* out180 and out270 take the crossed pair, so each latch output drives one latch and two buffer inputs
xout0 vdd vss nbias i_p i_n out0_p out0_n hq_buffer
xout180 vdd vss nbias i_n i_p out180_p out180_n hq_buffer
xout90 vdd vss nbias q_p q_n out90_p out90_n hq_buffer
xout270 vdd vss nbias q_n q_p out270_p out270_n hq_buffer

* WIRE LOADS BETWEEN BLOCKS
* tank bus from the inductor ports past the five tank blocks
cw_tank_p tank_p vss 60f
cw_tank_n tank_n vss 60f
* I and Q routes are drawn alike, so they carry one estimate
cw_i_p i_p vss 8f
cw_i_n i_n vss 8f
cw_q_p q_p vss 8f
cw_q_n q_n vss 8f
cw_pbias pbias vss 15f
cw_nbias nbias vss 25f
cw_vclk vclk vss 6f

.ends hunter_quad
