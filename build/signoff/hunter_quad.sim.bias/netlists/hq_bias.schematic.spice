* hq_bias
.subckt hq_bias vdd vss en range ibias pbias nbias vclk
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmrgp rngb range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmrgn rngb range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0n1 r0on rngb x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0n2 x1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0p1 r0on rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0p2 r0on en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmr0ip r0en r0on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmr0in r0en r0on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmsw ibias en nbias vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=2.18 pd=1.16 ps=12.32
xmdio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.90 pd=0.58 ps=11.16
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmta pref nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.18 pd=1.16 ps=12.32
xmtb prb nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.90 pd=0.58 ps=11.16
xmtbs pref r0en prb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.90 pd=0.58 ps=11.16
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=2.90 as=4.35 pd=1.16 ps=22.32
xmpoff pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xrf pref pbias vss sky130_fd_pr__res_high_po w=0.35 l=21
xcf pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmpoff2 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmrn pr nbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=2 ad=0.93 as=1.86 pd=0.58 ps=7.56
xmrp pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xmrm vclk pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xmrep vclk vclk vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=5.08 ps=5.08
xmvoff vclk enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
cw_nbias nbias vss 20f
cw_pref pref vss 5f
cw_pbias pbias vss 10f
cw_vclk vclk vss 10f
cw_cf_bp vdd vss 3f
.ends hq_bias
