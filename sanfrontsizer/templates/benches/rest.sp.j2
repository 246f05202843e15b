* rest: out at rest at threshold code +1, highest of both modes and the baseline range
* every op opens a new plot, so the highest value is carried in a set variable
{{ preamble(thr=1) }}.control
set num_threads=1
set highest = 0
{% for baseline in baselines %}
{% for mode in (0, 1) %}
alter Vbl dc = {{ baseline }}
{{ set_code(mode=mode) }}
op
let value = (v(out) + $highest + abs(v(out) - $highest)) / 2
set highest = "$&value"
{% endfor %}
{% endfor %}
let out_rest_v = $highest
print out_rest_v
.endc
.end
