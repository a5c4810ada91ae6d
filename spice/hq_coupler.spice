.subckt hq_coupler vss vclk tank_p tank_n clk_p clk_n

* COUPLING CAPACITORS
* 1.5 pF against about 0.14 pF of running clock gates passes 91 to 95% of the tank swing
* bottom plate on the tank, where its parasitic adds to 4 pF and does not divide the clock
xccp clk_p tank_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xccn clk_n tank_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* BIAS RESISTORS
* About 3.6 kohm against 1.6 pF per clock node, tau 6 ns. Through the coupler the tank
* sees each resistor as about 4 kohm across its 100 ohm source, and 1.8 kohm lost 4% of the drive.
xrbp vclk clk_p vss sky130_fd_pr__res_high_po w=0.35 l=2.65
xrbn vclk clk_n vss sky130_fd_pr__res_high_po w=0.35 l=2.65

.ends hq_coupler
