.subckt hq_latch vdd vss clk_p clk_n d_p d_n q_p q_n

* LOADS
* about 480 ohm at 5.73 um, the kit's widest, because the head resistance mismatches
* with the inverse root of the width alone and dominates at 2.85 um
xrlp vdd q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.12
xrln vdd q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.12

* TRACK PAIR
* 20 um steers the whole 1.25 mA on the other latch's swing
* 2.5 um fingers, 566 ohm extracted from d_p to a gate: pole near 64 GHz
xmtp q_n d_p st vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.90 as=2.90 pd=2.32 ps=2.32
xmtn q_p d_n st vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.90 as=2.90 pd=2.32 ps=2.32
* 45 um for master-to-slave matching of the clock devices
* 3.75 um fingers, 760 ohm extracted from clk_p to a gate: pole near 32 GHz
xmct st clk_p vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=6.53 as=6.53 pd=3.48 ps=3.48

* HOLD PAIR
* as wide as the track pair, so it regenerates within half a clock period
xmhp q_n q_p sh vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.90 as=2.90 pd=2.32 ps=2.32
xmhn q_p q_n sh vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.90 as=2.90 pd=2.32 ps=2.32
xmch sh clk_n vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=6.53 as=6.53 pd=3.48 ps=3.48

.ends hq_latch
