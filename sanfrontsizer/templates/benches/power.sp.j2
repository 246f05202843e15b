* power: supply current from the rail at ToT code 31, worst of the modes, the threshold's sign and the baseline range
* every op opens a new plot, so the largest current is carried in a set variable
{{ preamble(tot=31, thr=31) }}.control
set largest = 0
{% for baseline in baselines %}
alter Vbl dc = {{ baseline }}
{% for mode in (0, 1) %}
{% for threshold in (31, -31) %}
{{ set_code(mode=mode, thr=threshold) }}
op
let supply = -1e6 * i(Vdd)
let value = (supply + $largest + abs(supply - $largest)) / 2
set largest = "$&value"
{% endfor %}
{% endfor %}
{% endfor %}
let supply_ua = $largest
print supply_ua
.endc
.end
