.subckt bench_reference vdd vss ibias

* REFERENCE LEG
iref dio vss 100u
* 40 um at 1 um leaves about 0.3 V of overdrive, so the output stays saturated down to ss_cold
xmdio dio dio vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.80 as=8.70 pd=1.16 ps=21.74

* MIRROR
* Its compliance ends at vdd, so a disabled IP lifts the pin at most to vdd.
xmout ibias dio vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.80 as=8.70 pd=1.16 ps=21.74
cw_ibias ibias vss 0.5p

.ends bench_reference
