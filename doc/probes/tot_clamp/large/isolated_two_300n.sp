* isolated_two_300n
.include library_large.spice
.param ithr=1.572e-07 wsw=0.42 ws1=0.42 wtot=1.0
Xdut anode out en en_tot vbl ibias vdd vss probe_channel_v1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl vbl 0 0.3
Ib 0 ibias 10u
Ven en 0 {vdd}
Vent en_tot 0 {vdd * 1}
Vk k 0 1.8
Cg anode 0 1.025e-13
Vtrig0 trig0 0 pwl(0 0 2.000000000e-07 0 2.000010000e-07 1 2.000110000e-07 1 2.000120000e-07 0)
Xsipm0 anode trig0 k probe_sipm n=1 cells=16 cd=2.61344e-13 rq=200000 cq=4.2e-14
Vtrig1 trig1 0 pwl(0 0 5.000000000e-07 0 5.000010000e-07 1 5.000110000e-07 1 5.000120000e-07 0)
Xsipm1 anode trig1 k probe_sipm n=1 cells=1 cd=2.61344e-13 rq=200000 cq=4.2e-14
.control
tran 0.1n 3e-06 0 6e-10
let half = v(vdd)[0] / 2
meas tran rest find v(anode) at = 50n
meas tran peak max v(anode)
let peak_mv = 1e3 * (peak - rest)
meas tran rise1 when v(out) = half rise = 1
meas tran fall1 when v(out) = half fall = 1
let tot1_ns = 1e9 * (fall1 - rise1)
print peak_mv tot1_ns
meas tran rise2 when v(out) = half rise = 2
meas tran fall2 when v(out) = half fall = 2
let tot2_ns = 1e9 * (fall2 - rise2)
print tot2_ns
let edges = 0
let index = 1
let values = v(out)
let count = length(values)
while index < count
  if values[index] > half
    if values[index - 1] <= half
      let edges = edges + 1
    end
  end
  let index = index + 1
end
print edges
meas tran low min v(anode) from = 5.100000000e-07 to = 3.000000000e-06
let undershoot_mv = 1e3 * (rest - low)
print undershoot_mv
.endc
.end
