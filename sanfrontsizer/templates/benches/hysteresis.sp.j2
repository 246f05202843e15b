* hysteresis: static trip points of the comparator at threshold code +1, in both modes and over the baseline range
* the anode is forced through a DC sweep around its rest, down for the falling trip at every baseline and up for the
* rising one at the nominal baseline, so that the comparator's delay adds nothing; every analysis opens a new plot, so
* the figures are carried from one to the next in set variables
{{ preamble(thr=1) }}Rforce anode drive 1e12
Vforce drive 0 {{ vbl }}
.control
set num_threads=1
set fall_margin = 1e3
set hysteresis = -1e3
{% for baseline in baselines %}
{% for mode in (0, 1) %}
alter Vbl dc = {{ baseline }}
{{ set_code(mode=mode) }}
alter Rforce r = 1e12
op
let value = v(anode)
set rest = "$&value"
let value = v(anode) + {{ above }}
set top = "$&value"
let value = v(anode) + {{ below }}
set bottom = "$&value"
let value = v(vdd) / 2
set half = "$&value"
alter Rforce r = 1
dc Vforce $top $bottom -{{ step }}
meas dc fall_at when v(out) = $half fall = 1
let margin = 1e3 * (fall_at - $rest)
let value = (margin + $fall_margin - abs(margin - $fall_margin)) / 2
set fall_margin = "$&value"
{% if baseline == vbl %}
set down = "$&fall_at"
dc Vforce $bottom $top {{ step }}
meas dc rise_at when v(out) = $half rise = 1
let width = 1e3 * (rise_at - $down)
let value = (width + $hysteresis + abs(width - $hysteresis)) / 2
set hysteresis = "$&value"
{% endif %}
{% endfor %}
{% endfor %}
let fall_margin_mv = $fall_margin
let hysteresis_mv = $hysteresis
print fall_margin_mv hysteresis_mv
.endc
.end
