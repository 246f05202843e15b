* threshold: the comparator's threshold above the anode's rest at the 63 levels from -31 to +31, timing mode,
* and the 1-photon step of the same run, which the post script reads from step.txt
* one dc sweep of Vcode steps through the levels, as the preamble decodes the threshold's bits from it
{{ preamble(mode=0, threshold_source=True) }}{% include "benches/sipm.inc.j2" %}
Vtrig trig 0 pwl(0 0 {{ start }} 0 {{ start + 1e-12 }} 1 {{ start + 11e-12 }} 1 {{ start + 12e-12 }} 0)
Xsipm anode trig cathode sfs_sipm n=1
.control
set num_threads=1
set wr_singlescale
dc Vcode -31 31 1
let level = v(xdut.vth) - v(anode)
let index = 0
while index < length(level)
let code = index - 31
let value = level[index]
echo level $&code $&value
let index = index + 1
end
alter Vcode dc = 31
tran 2p {{ start + 20e-9 }} 0 20p
wrdata step.txt v(anode) v(xsipm.control)
.endc
.end
