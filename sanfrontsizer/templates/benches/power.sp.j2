* power: supply current from the rail in timing mode and in ToT mode, the larger of the two
Xdut anode out en en_tot vbl ibias vdd vss {{ cell }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl vbl 0 {{ vbl }}
Ib 0 ibias {{ ibias }}
Ven en 0 {vdd}
Bent en_tot 0 V = v(vdd) * v(mode)
Vmode mode 0 0
.control
op
let timing = -i(Vdd)
set timing = "$&timing"
alter Vmode dc = 1
op
let tot = -i(Vdd)
let timing = $timing
let supply_ua = 1e6 * (timing + tot + abs(timing - tot)) / 2
print supply_ua
.endc
.end
