* behavioural stand-in for the kick bench: out follows the threshold's sign, the anode rests above vbl through a
* leak that changes with out, and a triangle of charge leaves the anode pin 1 to 3 ns after the threshold steps
.subckt channel_small anode out en en_tot tot0 tot1 tot2 tot3 tot4 thr0 thr1 thr2 thr3 thr4 thr5 vbl ibias vdd vss
.param charge=0.3f high=20n low=5n edge=0.3u
Bout out vss V = v(thr5)
Rib ibias vss 1k
Ranode anode vbl 100k
Bleak vss anode I = v(out) > 0.5 * v(vdd) ? {high} : {low}
Ikick vss anode pwl(0 0 {edge + 1n} 0 {edge + 2n} {charge / 1n} {edge + 3n} 0)
.ends
