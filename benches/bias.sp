hq_bias operating point
.include ../spice/hq_bias.spice
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n {vdd})
vrange range 0 {range}
.param range=0
ib 0 ibias 100u
rb 0 ibias 1meg
xb vdd 0 en range ibias pbias nbias vclk hq_bias
.tran 0.1n 20n
.meas tran vpbias find v(pbias) at=19n
.meas tran vnbias find v(nbias) at=19n
.meas tran vvclk find v(vclk) at=19n
.meas tran isup avg i(vsup) from=15n to=19n

.meas tran vpref find v(xb.pref) at=19n
.meas tran vpr find v(xb.pr) at=19n
.meas tran vsdio find v(xb.sdio) at=19n
.meas tran vibias find v(ibias) at=19n
.end
