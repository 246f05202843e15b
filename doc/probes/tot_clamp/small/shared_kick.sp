* shared_kick
.include library_small.spice
.param ithr=1.572e-07 wsw=2.0 ws1=2.0 wtot=1.0 wq=1.36
Xdut anode out en en_tot vbl ibias vdd vss probe_channel_v11
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl vbl 0 0.3
Ib 0 ibias 10u
Ven en 0 {vdd}
Vent en_tot 0 {vdd}
Vout out 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
Vanode anode hold 0
Ehold hold 0 xdut.xinput.fs 0 1
.control
tran 10p 2.2u 0 10p
meas tran before avg i(Vanode) from = 1.990u to = 1.999u
meas tran after avg i(Vanode) from = 2.010u to = 2.019u
meas tran edge integ i(Vanode) from = 1.999u to = 2.003u
meas tran edge_on integ i(Vanode) from = 0.999u to = 1.003u
meas tran during avg i(Vanode) from = 1.5u to = 1.9u
meas tran ahead avg i(Vanode) from = 0.5u to = 0.9u
let kick_off_fc = 1e15 * (edge - before * 1n - after * 3n)
let kick_on_fc = 1e15 * (edge_on - ahead * 1n - during * 3n)
print kick_off_fc kick_on_fc
.endc
.end
