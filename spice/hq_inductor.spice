.subckt hq_inductor tank_p tank_n ct params: fq=2.1e9

* Bench model only: the inductor is off the layout, so ideal L and R stand here.
lp tank_p xp 1n
rp xp ct {2*3.14159265*fq*1e-9/8}
ln tank_n xn 1n
rn xn ct {2*3.14159265*fq*1e-9/8}

.ends hq_inductor
