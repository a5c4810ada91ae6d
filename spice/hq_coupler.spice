.subckt hq_coupler vss vclk tank_p tank_n clk_p clk_n

* COUPLING CAPACITORS
* bottom plate on the tank, where its parasitic adds to 4 pF and does not divide the clock
xccp clk_p tank_p sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xccn clk_n tank_n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* BIAS RESISTORS
* about 5 kohm against 0.27 pF per clock node, tau 1.4 ns
xrbp vclk clk_p vss sky130_fd_pr__res_high_po w=0.35 l=4.1
xrbn vclk clk_n vss sky130_fd_pr__res_high_po w=0.35 l=4.1

* WIRE LOADS
cw_clk_p clk_p vss 6f
cw_clk_n clk_n vss 6f
cw_cc_bp_p tank_p vss 4f
cw_cc_bp_n tank_n vss 4f

.ends hq_coupler
