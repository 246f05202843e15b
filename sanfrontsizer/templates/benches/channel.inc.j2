Xdut anode out en en_tot vbl ibias vdd vss {{ cell }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl vbl 0 {{ vbl }}
Ib 0 ibias {{ ibias }}
Ven en 0 {vdd}
Bent en_tot 0 V = v(vdd) * v(mode)
Vmode mode 0 0
