.subckt hq_buffer vdd vss nbias in_p in_n out_p out_n

* LOADS
* about 310 ohm at the kit's 2.85 um width, since other widths extract as the generic device
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=1.46
xrln vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=1.46

* INPUT PAIR
* 0.3 um long for input offset, 24 um wide to switch fully on the latch swing
xmip out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xmin out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74

* TAIL
* 72 um at 0.5 um gives about 1.2 mA from nbias with a third of the gate area of a 1 um device.
* Four tails at 1 um would put 4 pF on nbias and slow the whole bias start-up to 35 ns.
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=2.32 ps=20.90

* WIRE LOADS
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_tail tail vss 5f

.ends hq_buffer
