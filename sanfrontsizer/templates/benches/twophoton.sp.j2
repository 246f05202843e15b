* twophoton: a second photon 0.3, 1 and 2 us after the first, ToT code 0, threshold code +2, ToT mode
* each run writes out and the anode to two_<index>.txt for the post script, which compares the second ToT with the first
{{ preamble(mode=1, thr=record.tot_threshold_code) }}{% include "benches/sipm.inc.j2" %}
.param later={{ start + delays[0] }}
Vfirst first 0 pwl(0 0 {{ start }} 0 {{ start + 1e-12 }} 1 {{ start + 11e-12 }} 1 {{ start + 12e-12 }} 0)
Vlater later 0 pwl(0 0 {later} 0 {later + 1e-12} 1 {later + 11e-12} 1 {later + 12e-12} 0)
Xfirst anode first cathode sfs_sipm n=1 cells={{ record.sipm.microcells - 1 }}
Xlater anode later cathode sfs_sipm n=1 cells=1
.control
set num_threads=1
set wr_singlescale
{% for delay in delays %}
alterparam later = {{ start + delay }}
reset
tran 0.2n {{ start + delay + window }} 0 1n
wrdata two_{{ loop.index0 }}.txt v(out) v(anode) v(vdd)
{% endfor %}
.endc
.end
