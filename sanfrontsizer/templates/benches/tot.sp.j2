* tot: ToT of one event at each fired count, at ToT codes 0 and 31, threshold code +2, ToT mode
* each run writes out and the anode to tot_c<code>_n<count>.txt for the post script, which fits the line and counts pulses
{{ preamble(mode=1, thr=record.tot_threshold_code) }}{% include "benches/sipm.inc.j2" %}
.param fired=1
Vtrig trig 0 pwl(0 0 {{ start }} 0 {{ start + 1e-12 }} 1 {{ start + 11e-12 }} 1 {{ start + 12e-12 }} 0)
Xsipm anode trig cathode sfs_sipm n={fired}
.control
set num_threads=1
set wr_singlescale
{% for code, count, stop, largest in runs %}
alterparam fired = {{ count }}
reset
{{ set_code(tot=code) }}
tran {{ "%.3g" % (stop / 20000) }} {{ "%.4g" % stop }} 0 {{ "%.3g" % largest }}
wrdata tot_c{{ code }}_n{{ count }}.txt v(out) v(anode) v(vdd)
{% endfor %}
.endc
.end
