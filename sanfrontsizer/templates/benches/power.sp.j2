* power: supply current from the rail in timing mode and in ToT mode, the larger of the two
{% include "benches/channel.inc.j2" %}.control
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
