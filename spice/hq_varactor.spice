.subckt hq_varactor vdd tank_p tank_n vctrl

* VARACTORS
* minimum length puts the C-V step near the middle of vctrl, and 760 um gives about 0.5 pF of large-signal span
xvp vctrl tank_p vctrl vdd sky130_fd_pr__pfet_01v8 w=760 l=0.15 nf=76 ad=110.20 as=113.10 pd=22.04 ps=42.62
xvn vctrl tank_n vctrl vdd sky130_fd_pr__pfet_01v8 w=760 l=0.15 nf=76 ad=110.20 as=113.10 pd=22.04 ps=42.62

.ends hq_varactor
