.subckt hq_latch vdd vss clk_p clk_n d_p d_n q_p q_n

* LOADS
* about 480 ohm at 5.73 um, the kit's widest, because the head resistance mismatches
* with the inverse root of the width alone and dominates at 2.85 um
xrlp vdd q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.12
xrln vdd q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.12

* TRACK PAIR
* 22 um steers the whole 1.25 mA on the other latch's swing. Fingers of 2.75 um carry about
* 9% less current per um than 5 um fingers, which the last 2 um make up.
* 2.75 um fingers: 609 ohm extracted from the data port to a finger's gate of 4.9 fF, pole near 54 GHz
xmtp q_n d_p st vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=8 ad=3.19 as=3.19 pd=2.32 ps=2.32
xmtn q_p d_n st vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=8 ad=3.19 as=3.19 pd=2.32 ps=2.32
* 45 um for master-to-slave matching of the clock devices. Its 3.75 um fingers carry about 8%
* less current per um than the vclk replica's 13.5 um ones at the same bias, but a wider device
* would pull the clock amplitude at the gates under its row at ff_hot.
* 3.75 um fingers: 765 ohm extracted from the clock port to a finger's gate of 6.6 fF, pole near 31 GHz
xmct st clk_p vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=6.53 as=6.53 pd=3.48 ps=3.48

* HOLD PAIR
* as wide as the track pair, so it regenerates within half a clock period
xmhp q_n q_p sh vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=8 ad=3.19 as=3.19 pd=2.32 ps=2.32
xmhn q_p q_n sh vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=8 ad=3.19 as=3.19 pd=2.32 ps=2.32
xmch sh clk_n vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=12 ad=6.53 as=6.53 pd=3.48 ps=3.48

.ends hq_latch
