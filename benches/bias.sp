hq_bias operating point
.include ../spice/hq_bias.spice

.param range=0
.param code=15

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 1k
vrange range_src 0 {vdd*range}
rrange range_src range 1k
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*floor(code/8)}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias bench_reference

* LOADS
* the VCO tail stands in as the pbias load, with its source held at the core's common-source level
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.25 nf=120 ad=174.00 as=176.90 pd=34.80 ps=55.38
vtail tail 0 1.0

xb vdd 0 en range code0 code1 code2 code3 ibias pbias nbias vclk hq_bias

.tran 0.1n 30n
.meas tran vpbias find v(pbias) at=29n
.meas tran vnbias find v(nbias) at=29n
.meas tran vvclk find v(vclk) at=29n
.meas tran vpref find v(xb.pref) at=29n
.meas tran vibias find v(ibias) at=29n
.meas tran tail_ma find par('1000*i(vtail)') at=29n
.end
