* hysteresis: static trip points of the comparator at threshold code +1, in both modes and over the baseline range
* the anode is forced through a DC sweep up and then down, so that the comparator's delay adds nothing;
* every analysis opens a new plot, so the figures are carried from one to the next in set variables
{{ preamble(thr=1) }}Rforce anode drive 1e12
Vforce drive 0 {{ vbl }}
.control
set fall_margin = 1e3
set hysteresis = -1e3
set out_rest = 0
{% for baseline in baselines %}
{% for mode in (0, 1) %}
alter Vbl dc = {{ baseline }}
{{ set_code(mode=mode) }}
alter Rforce r = 1e12
op
let value = v(anode)
set rest = "$&value"
let value = (v(out) + $out_rest + abs(v(out) - $out_rest)) / 2
set out_rest = "$&value"
let value = v(vdd) / 2
set half = "$&value"
alter Rforce r = 1
dc Vforce {{ baseline + below }} {{ baseline + above }} {{ step }}
meas dc rise_at when v(out) = $half rise = 1
set up = "$&rise_at"
dc Vforce {{ baseline + above }} {{ baseline + below }} -{{ step }}
meas dc fall_at when v(out) = $half fall = 1
let margin = 1e3 * (fall_at - $rest)
let value = (margin + $fall_margin - abs(margin - $fall_margin)) / 2
set fall_margin = "$&value"
let width = 1e3 * ($up - fall_at)
let value = (width + $hysteresis + abs(width - $hysteresis)) / 2
set hysteresis = "$&value"
{% endfor %}
{% endfor %}
let fall_margin_mv = $fall_margin
let hysteresis_mv = $hysteresis
let out_rest_v = $out_rest
print fall_margin_mv hysteresis_mv out_rest_v
.endc
.end
