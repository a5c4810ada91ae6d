.subckt hq_divider vdd vss vclk tank_p tank_n i_p i_n q_p q_n

* CLOCK COUPLING
xcoupler vss vclk tank_p tank_n clk_p clk_n hq_coupler

* MASTER AND SLAVE
xmaster vdd vss clk_p clk_n q_n q_p i_p i_n hq_latch
xslave vdd vss clk_n clk_p i_p i_n q_p q_n hq_latch

.ends hq_divider
