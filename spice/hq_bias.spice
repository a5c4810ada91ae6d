.subckt hq_bias vdd vss en range code0 code1 code2 code3 ibias pbias nbias vclk

* CONTROL INVERTERS
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmrgp rngb range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmrgn rngb range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* range 0 adds a reference leg, enabled by en too
xmr0n1 r0on rngb x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0n2 x1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0p1 r0on rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0p2 r0on en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0ip r0en r0on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmr0in r0en r0on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* REFERENCE DIODE
* 10 um / 1 um at 100 uA: the unit that every nFET mirror here and in hq_buffer copies
xmdio ibias ibias sdio vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.90 pd=0.58 ps=11.16
* The enable switch sits under the diode, where its gate sees the whole supply even at 1.62 V.
xmsw sdio en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=1.16 ps=11.74
* wide pass gate, because at ss_cold both halves see under 0.9 V of drive
* Wider halves settle nbias sooner but leak into it once en falls (disabled_current at ff_hot).
xmpgn ibias en nbias vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.80 as=8.70 pd=1.16 ps=21.74
xmpgp ibias enb nbias vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.80 as=8.70 pd=1.16 ps=21.74
* strong enough to empty the buffer tail gates within a few ns of en falling
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* VCO TAIL REFERENCE
* The reference rises with the bank code, so the tank amplitude holds as the inductor's Rp falls with frequency.
* nbias legs at about 10 uA per um: 128 uA always, 40 uA more in range 0, 5.6 uA per code step
* Every code and range leg is one finger. In 0.6 um fingers the code legs varied 1.6 times from
* ss_cold to ff_hot against 1.2 times for the fixed leg, which widened the spread at code 15.
xmta pref nbias vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 nf=2 ad=1.86 as=3.71 pd=0.58 ps=13.96
xmtb prb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmtbs pref r0en prb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
* each code switch sits at its leg's drain and drops a few mV at most
xmc0 pc0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=1 ad=0.16 as=0.16 pd=1.14 ps=1.14
xmc0s pref code0 pc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmc1 pc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=1 ad=0.32 as=0.32 pd=1.70 ps=1.70
xmc1s pref code1 pc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmc2 pc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=2.82 ps=2.82
xmc2s pref code2 pc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmc3 pc3 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.30 as=1.30 pd=5.06 ps=5.06
xmc3s pref code3 pc3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* pFET diode: the VCO tail is 30 of these at the same length
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.80 as=8.70 pd=1.16 ps=21.74
xmpoff pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* PBIAS FILTER
* 1 kohm against the 2.5 pF tail gate: tau 2.5 ns, still 60 MHz against a 4.2 GHz ripple at cs
xrf pref pbias vss sky130_fd_pr__res_high_po w=0.35 l=1
xcf pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 4 um lifts the 2.5 pF tail gate to vdd in a few ns, so the tail stops soon after en falls
xmpoff2 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* CLOCK DEVICE REPLICA
* 216 um / 0.15 um at 384 uA sets vclk below the latch's mean current density, because the
* full tank swing at the clock gates lifts each latch's mean current above its bias. At 324 um
* vclk sat 20 mV lower and the divider stopped at 0.225 V drive, ff_hot and 2.9 GHz.
* 384 uA, so vclk charges both 1.5 pF couplers soon after enable
xmrn pr nbias vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 nf=2 ad=1.86 as=3.71 pd=0.58 ps=13.96
xmrp pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
xmrm vclk pr vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.74
xmrep vclk vclk vss vss sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=16 ad=31.32 as=35.24 pd=4.64 ps=32.22
xmvoff vclk enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* OFF STATE
* the replica's pFET gate would otherwise float a threshold below vdd and leak into vclk
xmproff pr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends hq_bias
