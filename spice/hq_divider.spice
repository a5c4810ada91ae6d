.subckt hq_divider vdd vss clk_p clk_n i_p i_n q_p q_n

* MASTER AND SLAVE
xmaster vdd vss clk_p clk_n q_n q_p i_p i_n hq_latch
xslave vdd vss clk_n clk_p i_p i_n q_p q_n hq_latch

* WIRE LOADS
* routes between the latches and to their clock gates
cw_i_p i_p vss 6f
cw_i_n i_n vss 6f
cw_q_p q_p vss 6f
cw_q_n q_n vss 6f
cw_clk_p clk_p vss 6f
cw_clk_n clk_n vss 6f

.ends hq_divider
