.subckt hq_rangebank vdd vss tank_p tank_n range

* DRIVERS
* range 0 turns the switch on, and the pull-ups return to range itself
xmi1p gate range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmi1n gate range vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi2p pull gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi2n pull gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* SWITCHED MIM
* two 22 by 24.8 um plates a side, a 1.7 pF range step once extracted
xcp1 tank_p sp sky130_fd_pr__cap_mim_m3_1 w=22 l=24.8
xcp2 tank_p sp sky130_fd_pr__cap_mim_m3_1 w=22 l=24.8
xcn1 tank_n sn sky130_fd_pr__cap_mim_m3_1 w=22 l=24.8
xcn2 tank_n sn sky130_fd_pr__cap_mim_m3_1 w=22 l=24.8
* 768 um across the pair gives Q near 100 at 1.86 GHz
* 12 um fingers, 2.0 kohm of gate each as extracted, which carries no tank current since each finger's ends swing in antiphase
xsa sp gate sn vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=9.28 ps=33.86
xsb sn gate sp vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=9.28 ps=33.86
* about 23 kohm, a light load on an off node
xrp sp pull vss sky130_fd_pr__res_high_po w=0.35 l=22
xrn sn pull vss sky130_fd_pr__res_high_po w=0.35 l=22

.ends hq_rangebank
