* threshold: the comparator's threshold above the anode's rest at the 63 levels from -31 to +31, timing mode,
* and the 1-photon step of the same run, which the post script reads from step.txt
{{ preamble(mode=0) }}{% include "benches/sipm.inc.j2" %}
Vtrig trig 0 pwl(0 0 {{ start }} 0 {{ start + 1e-12 }} 1 {{ start + 11e-12 }} 1 {{ start + 12e-12 }} 0)
Xsipm anode trig cathode sfs_sipm n=1
.control
set num_threads=1
set wr_singlescale
{% for code in range(-31, 32) %}
{{ set_code(thr=code) }}
op
let level = v(xdut.vth) - v(anode)
echo level {{ code }} $&level
{% endfor %}
{{ set_code(thr=31) }}
tran 2p {{ start + 20e-9 }} 0 20p
wrdata step.txt v(anode) v(xsipm.control)
.endc
.end
