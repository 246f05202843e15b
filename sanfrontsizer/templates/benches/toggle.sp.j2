* toggle: start-up and the mode and enable inputs toggled, ToT code 0, threshold code +2, no photon
* the run writes out to toggle.txt for the post script, which counts pulses after each change's settling time
{{ preamble(mode=1, thr=record.tot_threshold_code, drive={"vdd": "pwl(0 0 %g {vdd})" % ramp, "en_tot": "pwl(0 1 %g 1 %g 0 %g 0 %g 1)" % toggles[0:4], "en": "pwl(0 1 %g 1 %g 0 %g 0 %g 1)" % toggles[4:8]}) }}.control
set num_threads=1
set wr_singlescale
tran 10n {{ stop }} 0 50n
wrdata toggle.txt v(out) v(anode) v(vdd)
.endc
.end
