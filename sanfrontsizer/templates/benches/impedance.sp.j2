* impedance: the anode's small-signal impedance in timing mode at 1 MHz, over the baseline range, highest of the three
{{ preamble(mode=0) }}Iprobe 0 anode dc 0 ac 1
.control
set num_threads=1
set highest = 0
{% for baseline in baselines %}
alter Vbl dc = {{ baseline }}
ac lin 1 1meg 1meg
let value = 1e-3 * mag(v(anode))
let value = (value + $highest + abs(value - $highest)) / 2
set highest = "$&value"
{% endfor %}
let impedance_kohm = $highest
print impedance_kohm
.endc
.end
