.subckt hq_varactor vdd tank_p tank_n vctrl

* VARACTORS
* minimum length puts the C-V step near the middle of vctrl, and 760 um gives about 0.5 pF of large-signal span
* 2 um fingers gated from both ends: 200 ohm a finger as extracted, 0.68 ohm a side with all tied
xvp vctrl tank_p vctrl vdd sky130_fd_pr__pfet_01v8 w=760 l=0.15 nf=380 ad=110.20 as=116.00 pd=110.20 ps=116.00
xvn vctrl tank_n vctrl vdd sky130_fd_pr__pfet_01v8 w=760 l=0.15 nf=380 ad=110.20 as=116.00 pd=110.20 ps=116.00

.ends hq_varactor
