* hysteresis: falling trip at threshold code +1 against the anode's rest voltage, in both modes
* the anode is forced through a slow ramp; code +1 is the sized LSB of {{ "%.3f" % (lsb * 1e3) }} mV above the code-0 reference
{% include "benches/channel.inc.j2" %}Rforce anode drive 1
Vforce drive 0 dc 0 pwl(0 {{ vbl - 0.01 }} 2u {{ vbl + 0.01 }} 4u {{ vbl - 0.01 }})
.control
{% for mode in (0, 1) %}
alter Vmode dc = {{ mode }}
alter Rforce r = 1e12
op
let rest = v(anode)
set rest = "$&rest"
alter Rforce r = 1
tran 2n 4u
let offset = v(anode) - v(xdut.vth)
let half = v(vdd)[0] / 2
meas tran rise_at when v(out) = half rise = 1
meas tran fall_at when v(out) = half fall = 1
meas tran up find offset at = rise_at
meas tran down find offset at = fall_at
meas tran reference find v(xdut.vth) at = fall_at
let margin = 1e3 * (reference + down + {{ lsb }} - $rest)
let width = 1e3 * (up - down)
set margin{{ mode }} = "$&margin"
set width{{ mode }} = "$&width"
{% endfor %}
let fall_margin_mv = ($margin0 + $margin1 - abs($margin0 - $margin1)) / 2
let hysteresis_mv = ($width0 + $width1 + abs($width0 - $width1)) / 2
print fall_margin_mv hysteresis_mv
.endc
.end
