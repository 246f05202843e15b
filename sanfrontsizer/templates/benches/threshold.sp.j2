* threshold: the comparator's threshold above the anode's rest at the 63 levels from -31 to +31, timing mode,
* and the 1-photon step of the same run, which the post script reads from step.txt
* the levels come from a staircase in time, each held for a stair, as a dc sweep or an op of the extracted cell can
* land on a false root of the threshold resistor's voltage-dependent model (vrep some tens of volts up)
{{ preamble(mode=0, threshold_source=True) }}{% include "benches/sipm.inc.j2" %}
Vtrig trig 0 pwl(0 0 {{ start }} 0 {{ start + 1e-12 }} 1 {{ start + 11e-12 }} 1 {{ start + 12e-12 }} 0)
Xsipm anode trig cathode sfs_sipm n=1
.param stairs=0
Vstair stair 0 pwl(0 -31{% for code in range(-30, 32) %} {{ "%.6g" % ((code + 31) * stair) }} {{ code - 1 }} {{ "%.6g" % ((code + 31) * stair + 1e-9) }} {{ code }}{% endfor %})
Bcode code 0 V = 31 + {stairs} * (v(stair) - 31)
.control
set num_threads=1
set wr_singlescale
tran 2p {{ start + 20e-9 }} 0 20p
wrdata step.txt v(anode) v(xsipm.control)
alterparam stairs = 1
reset
tran 20n {{ "%.6g" % (63 * stair) }} 0 100n
{% for code in range(-31, 32) %}
meas tran vth{{ loop.index0 }} find v(xdut.vth) at={{ "%.6g" % ((code + 32) * stair - 20e-9) }}
meas tran anode{{ loop.index0 }} find v(anode) at={{ "%.6g" % ((code + 32) * stair - 20e-9) }}
let level = vth{{ loop.index0 }} - anode{{ loop.index0 }}
echo level {{ code }} $&level
{% endfor %}
.endc
.end
