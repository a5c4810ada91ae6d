.subckt hq_vco_core vdd vss pbias tank_p tank_n

* CROSS-COUPLED PAIR
* 480 um each for 41 mS at 4.5 mA, n-well on the common source
* 3 um fingers gated from both ends: 275 ohm a finger as extracted, 1.92 ohm a device with all tied
xmp1 tank_p tank_n cs cs sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=160 ad=69.60 as=73.08 pd=46.40 ps=48.72
xmp2 tank_n tank_p cs cs sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=160 ad=69.60 as=73.08 pd=46.40 ps=48.72

* TAIL MIRROR
* 30 times the hq_bias reference diode, at 0.25 um so that its sink keeps headroom at 1.62 V
xmtail cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.25 nf=120 ad=174.00 as=176.90 pd=34.80 ps=55.38

.ends hq_vco_core
