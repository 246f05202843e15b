* kick: charge that the switches and the comparator push into the anode at the end of a pulse, ToT code 0
* the anode is held at its rest voltage through 1 ohm while the threshold code steps from -2 to +2, so that out falls
* with the anode where the restore leaves it; the run writes the holding current to kick.txt for the post script
{{ preamble(mode=1, thr=record.tot_threshold_code, drive={"thr5": "dc 0 pwl(0 1 %g 1 %g 0)" % (edge, edge + 1e-9)}) }}Rhold anode hold 1e12
Vhold hold 0 {{ vbl }}
.control
set num_threads=1
set wr_singlescale
op
let rest = v(anode)
alter Vhold dc = rest
alter Rhold r = 1
tran 10p {{ edge + 0.2e-6 }} 0 100p
wrdata kick.txt i(Vhold) v(out) v(vdd)
.endc
.end
