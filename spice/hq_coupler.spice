.subckt hq_coupler vss vclk tank_p tank_n clk_p clk_n

* COUPLING CAPACITORS
* 1 pF against about 0.13 pF of running clock gates passes 87 to 91% of the tank swing
* bottom plate on the tank, where its parasitic adds to 4 pF and does not divide the clock
xccp clk_p tank_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccn clk_n tank_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* BIAS RESISTORS
* about 1.8 kohm against 1.1 pF per clock node, tau 2 ns
xrbp vclk clk_p vss sky130_fd_pr__res_high_po w=0.35 l=0.85
xrbn vclk clk_n vss sky130_fd_pr__res_high_po w=0.35 l=0.85

* WIRE LOADS
cw_clk_p clk_p vss 6f
cw_clk_n clk_n vss 6f
* MIM bottom plates, 3% of 1 pF
cw_cc_bp_p tank_p vss 30f
cw_cc_bp_n tank_n vss 30f

.ends hq_coupler
