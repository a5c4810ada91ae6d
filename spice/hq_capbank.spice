.subckt hq_capbank vdd vss tank_p tank_n code0 code1 code2 code3

* DRIVERS
* first inverter feeds the pull-ups, second the switch gates
xmi0p cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi0n cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmg0p g0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmg0n g0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmi1p cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi1n cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmg1p g1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmg1n g1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmi2p cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi2n cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmg2p g2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmg2n g2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi3p cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi3n cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmg3p g3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmg3n g3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* BIT 0
* unit of 0.15 pF, a 0.125 pF step once the off residue is taken off
xc0p tank_p s0p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc0n tank_n s0n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
* one switch across the pair sees half its resistance per side and no differential gate swing
* two halves with drain and source swapped keep both sides alike, and 48 um gives Q near 100
* 12 um fingers, 2.0 kohm of gate each as extracted, which carries no tank current since each finger's ends swing in antiphase
xs0a s0p g0 s0n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xs0b s0n g0 s0p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
* about 23 kohm, a light load on an off node
xr0p s0p cb0 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr0n s0n cb0 vss sky130_fd_pr__res_high_po w=0.35 l=22

* BIT 1
xc1p1 tank_p s1p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc1p2 tank_p s1p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc1n1 tank_n s1n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc1n2 tank_n s1n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xs1a s1p g1 s1n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.74
xs1b s1n g1 s1p vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.74
xr1p s1p cb1 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr1n s1n cb1 vss sky130_fd_pr__res_high_po w=0.35 l=22

* BIT 2
xc2p1 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2p2 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2p3 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2p4 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2n1 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2n2 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2n3 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc2n4 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xs2a s2p g2 s2n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.40 pd=2.32 ps=26.90
xs2b s2n g2 s2p vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.40 pd=2.32 ps=26.90
xr2p s2p cb2 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr2n s2n cb2 vss sky130_fd_pr__res_high_po w=0.35 l=22

* BIT 3
xc3p1 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p2 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p3 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p4 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p5 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p6 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p7 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3p8 tank_p s3p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n1 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n2 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n3 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n4 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n5 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n6 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n7 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xc3n8 tank_n s3n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xs3a s3p g3 s3n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=27.84 as=31.32 pd=4.64 ps=29.22
xs3b s3n g3 s3p vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=27.84 as=31.32 pd=4.64 ps=29.22
xr3p s3p cb3 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr3n s3n cb3 vss sky130_fd_pr__res_high_po w=0.35 l=22

* TRIM
* crossed pair of differential MIMs, so each tank node carries one bottom plate
xct1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xct2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

.ends hq_capbank
