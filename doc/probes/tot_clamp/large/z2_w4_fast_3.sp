* z2_w4_fast_3
.include library_large.spice
.param ithr=1.572e-07 wsw=4.0 ws1=4.0 wtot=5.0 wq=1.36
Xdut anode out en en_tot vbl ibias vdd vss probe_channel_v4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl vbl 0 0.3
Ib 0 ibias 10u
Ven en 0 {vdd}
Vent en_tot 0 {vdd * 1}
Vk k 0 1.8
Cg anode 0 1.025e-13
Vtrig0 trig0 0 pwl(0 0 2.000000000e-07 0 2.000010000e-07 1 2.000110000e-07 1 2.000120000e-07 0)
Xsipm0 anode trig0 k probe_sipm n=3 cells=17 cd=2.61344e-13 rq=200000 cq=4.2e-14
.control
tran 0.1n 9e-07 0 1.8e-10
let half = v(vdd)[0] / 2
meas tran rest find v(anode) at = 50n
meas tran peak max v(anode)
let peak_mv = 1e3 * (peak - rest)
meas tran rise1 when v(out) = half rise = 1
meas tran fall1 when v(out) = half fall = 1
let tot1_ns = 1e9 * (fall1 - rise1)
print peak_mv tot1_ns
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
meas tran low min v(anode) from = 2.100000000e-07 to = 9.000000000e-07
let undershoot_mv = 1e3 * (rest - low)
print undershoot_mv
.endc
.end
