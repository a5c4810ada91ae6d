hq_buffer differential swing into 40 fF per side from a latch-like drive
.include ../spice/hq_bias.spice

.param fout=1.45e9

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k

* REFERENCE CURRENT
.include reference.spice
xref vdd 0 ibias bench_reference
xbias vdd 0 en range vdd vdd vdd vdd ibias pbias nbias vclk hq_bias

* LATCH-LIKE DRIVE
* 0.3 V peak per side under vdd, 0.6 V of differential amplitude, behind the latch's load resistance
vinp in_p_src 0 sin({vdd - 0.3} 0.3 {fout})
vinn in_n_src 0 sin({vdd - 0.3} -0.3 {fout})
rinp in_p_src in_p 480
rinn in_n_src in_n 480

* DEVICE UNDER TEST
xdut vdd 0 nbias in_p in_n out_p out_n hq_buffer
clp out_p 0 40f
cln out_n 0 40f

.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
* nbias settles within 10 ns of enable
tran 2p 22n 12n 2p
let drive = v(in_p) - v(in_n)
let out = v(out_p) - v(out_n)
set numdgt=12
wrdata buffer.txt drive out
.endc
.end
