.subckt hq_latch vdd vss clk_p clk_n d_p d_n q_p q_n

* LOADS
* about 480 ohm at 5.73 um, the kit's widest, because the head resistance mismatches
* with the inverse root of the width alone and dominates at 2.85 um
xrlp vdd q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.12
xrln vdd q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.12

* TRACK PAIR
* 20 um steers the whole 1.25 mA on the other latch's swing
xmtp q_n d_p st vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.90 as=5.80 pd=0.58 ps=21.16
xmtn q_p d_n st vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.90 as=5.80 pd=0.58 ps=21.16
* 45 um for master-to-slave matching of the clock devices
xmct st clk_p vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=4 ad=6.53 as=9.79 pd=1.16 ps=24.24

* HOLD PAIR
* as wide as the track pair, so it regenerates within half a clock period
xmhp q_n q_p sh vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.90 as=5.80 pd=0.58 ps=21.16
xmhn q_p q_n sh vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.90 as=5.80 pd=0.58 ps=21.16
xmch sh clk_n vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=4 ad=6.53 as=9.79 pd=1.16 ps=24.24

.ends hq_latch
