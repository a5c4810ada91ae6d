* two gate fingers fed from the port through a ladder, with a drain strap
.subckt ladder tank_p tank_n cs
Rw0 tank_n tank_n__a 10
Rw1 tank_n__a tank_n__g1 20
Rw2 tank_n__a tank_n__g2 30
Rw3 tank_n__g1 tank_n__g2 60
Rw4 tank_p tank_p__d1 5
X0 tank_p__d1 tank_n__g1 cs cs sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=2
+ l=0.15
X1 tank_p__d1 tank_n__g2 cs cs sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=2 l=0.15
X2 cs tank_p cs cs sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends ladder
