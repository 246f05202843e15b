* power: supply current from the rail at ToT code 31, worst of the modes, the threshold's sign and the baseline range
* every op opens a new plot, so the largest current is carried in a set variable
* in ToT mode a negative threshold has no rest: out fires, the sink pulls the anode under the threshold, out falls and
* fires again after the blanking, so that mode runs at threshold code +31 only
{{ preamble(tot=31, thr=31) }}.control
set num_threads=1
set largest = 0
{% for baseline in baselines %}
alter Vbl dc = {{ baseline }}
{% for mode in (0, 1) %}
{% for threshold in ((31, -31) if mode == 0 else (31,)) %}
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
