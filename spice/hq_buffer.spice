.subckt hq_buffer vdd vss nbias in_p in_n out_p out_n

* LOADS
* about 310 ohm at 5.73 um, the kit's widest, for the head mismatch as in hq_latch
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=4.18
xrln vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=4.18

* INPUT PAIR
* 0.3 um long for input offset, 24 um wide to switch fully on the latch swing
* 3 um fingers: 354 ohm extracted from the input port to a finger's gate of 9.1 fF, pole near 49 GHz
xmip out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=3.48 pd=2.32 ps=2.32
xmin out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=3.48 pd=2.32 ps=2.32

* TAIL
* 64 um at 0.5 um gives about 1.05 mA from nbias with a third of the gate area of a 1 um device.
* Four tails at 1 um would put 4 pF on nbias and slow the whole bias start-up to 35 ns.
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.60 pd=2.32 ps=18.90

.ends hq_buffer
