* hq_pair, extracted by Magic
.subckt hq_pair tank_p tank_n cs
X0 tank_n tank_p cs cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X1 cs tank_p tank_n cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X2 tank_n tank_p cs cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X3 tank_n tank_p cs cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=20.88 ps=2.58032k w=3 l=0.15
X4 tank_p tank_n cs cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X5 tank_n tank_p cs cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3
+ l=0.3
X6 cs tank_n sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 tank_p cs 2.5e-15
Rfloat0 untied_substrate 0 1e15
.ends hq_pair
