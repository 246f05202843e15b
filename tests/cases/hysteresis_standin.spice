* behavioural stand-in for the hysteresis bench: anode rests at vbl plus an offset per mode, the reference sits at
* vbl plus ref_offset plus lsb times the signed threshold code, and out comes from a latch with a known hysteresis
.subckt channel_small anode out en en_tot tot0 tot1 tot2 tot3 tot4 thr0 thr1 thr2 thr3 thr4 thr5 vbl ibias vdd vss
.param rest0=0 rest1=0 ref_offset=0 half=0.5m lsb=1m
Brest hold vss V = v(vbl) + (v(en_tot) > 0.5 * v(vdd) ? {rest1} : {rest0})
Rhold hold anode 10k
Bcode code vss V = (v(thr0) + 2 * v(thr1) + 4 * v(thr2) + 8 * v(thr3) + 16 * v(thr4)) / v(vdd) * (v(thr5) > 0.5 * v(vdd) ? -1 : 1)
Bref vth vss V = v(vbl) + {ref_offset} + {lsb} * v(code)
Rib ibias vss 1k
* a latch rather than a switch with vh: ngspice's switch does not keep its state from one DC sweep point to the next
Bstate state vss V = tanh(1e6 * (v(anode) - v(vth) + {half} * v(state)))
Bout out vss V = v(vdd) * (1 + v(state)) / 2
.ends
