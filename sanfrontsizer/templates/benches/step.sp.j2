* step: the anode's 1-photon step at the end of the avalanche, ToT mode, threshold code +31 so that the comparator stays low
* the run writes the anode and the avalanche switch's control to step.txt for the post script
{{ preamble(mode=1, thr=31) }}{% include "benches/sipm.inc.j2" %}
Vtrig trig 0 pwl(0 0 {{ start }} 0 {{ start + 1e-12 }} 1 {{ start + 11e-12 }} 1 {{ start + 12e-12 }} 0)
Xsipm anode trig cathode sfs_sipm n=1
.control
set num_threads=1
set wr_singlescale
tran 2p {{ start + 20e-9 }} 0 20p
wrdata step.txt v(anode) v(xsipm.control)
.endc
.end
