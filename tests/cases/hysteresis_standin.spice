* behavioural stand-in for the hysteresis bench: anode rests at vbl plus an offset per mode,
* the reference sits at vbl plus ref_offset, and out is a switch with a known hysteresis
.subckt channel_small anode out en en_tot vbl ibias vdd vss
.param rest0=0 rest1=0 ref_offset=0 half=0.5m
Brest hold vss V = v(vbl) + (v(en_tot) > 0.5 * v(vdd) ? {rest1} : {rest0})
Rhold hold anode 10k
Bref vth vss V = v(vbl) + {ref_offset}
Rib ibias vss 1k
Bdiff diff vss V = v(anode) - v(vth)
Sup vdd out diff vss trip
Sdn out vss diff vss notrip
.model trip sw vt=0 vh={half} ron=1 roff=1e9
.model notrip sw vt=0 vh={half} ron=1e9 roff=1
.ends
