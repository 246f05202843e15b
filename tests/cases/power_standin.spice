* behavioural stand-in for the power bench: the supply current depends on the mode
.subckt channel_small anode out en en_tot tot0 tot1 tot2 tot3 tot4 thr0 thr1 thr2 thr3 thr4 thr5 vbl ibias vdd vss
.param timing=250u tot=300u
Bload vdd vss I = v(en_tot) > 0.5 * v(vdd) ? {tot} : {timing}
Rib ibias vss 1k
Ranode anode vbl 1k
Rout out vss 1k
.ends
