Comparator chain
================

The comparator is a chain of PMOS pairs with poly resistor loads, a decision stage and the output gate. The ptail diode in the bias block carries 10 uA in four fingers of 1.99 um at L 0.5 um. In the recommended chain one such finger (XLP) is turned round through an NMOS mirror into a local PMOS diode (XLD) that carries the same 2.5 uA in two fingers, and every tail is a copy of that diode at half the current density of ptail, so its VDSAT is lower. In the other candidates the tails are copies of ptail itself, at about 2.5 uA per finger. The loads go to vss and put the drains near 0.4 V, which leaves the pair's source (0.6 to 0.9 V) enough room for its tail at the slow corner. The first stage carries most of the gain, so that the later stages add little noise.

The decision stage is a PMOS pair with an NMOS mirror load. Its output ``z`` drives one mirror finger (XO) against a tail copy of half the current of one side (XOL), so the node ``y`` trips where ``z`` sits at balance, and the trip follows the mirror over process and temperature. Two logic inverters and the NOR gate with ``en_b`` and ``blank`` follow, and ``out`` is high while the anode is above ``vth``. While ``y`` is low, XHW switches a 0.84 um ptail copy (XHS, about 1 uA) into ``z``, which gives the hysteresis. XYE holds ``y`` low while the channel is disabled, because ptail then turns every tail off.

Recommended chain
-----------------

The chain ``two_stage_local`` is recommended. It has two linear stages and the decision stage, with every tail on a local bias, and draws 279 uA at tt and 263 uA at slow_hot (channel 315 and 299 uA).

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W, um
     - L, um
     - fingers
     - role
   * - XLP
     - pfet_01v8_lvt
     - 1.99
     - 0.50
     - 1
     - local bias, one ptail finger, 2.5 uA
   * - XLN, XLM
     - nfet_01v8_lvt
     - 2.00
     - 1.00
     - 1
     - local bias, diode and 1 to 1 mirror
   * - XLD
     - pfet_01v8_lvt
     - 3.98
     - 0.50
     - 2
     - local bias diode ``pb``, 2.5 uA
   * - XT1
     - pfet_01v8_lvt
     - 312.43
     - 0.50
     - 157
     - stage 1 tail, 196 uA nominal
   * - XA1, XB1
     - pfet_01v8_lvt
     - 140.00
     - 0.50
     - 28
     - stage 1 pair
   * - XRA1, XRB1
     - res_high_po_0p35
     - 0.35
     - 3.50
     -
     - stage 1 loads, 4.45 kOhm
   * - XT2
     - pfet_01v8_lvt
     - 85.57
     - 0.50
     - 43
     - stage 2 tail, 54 uA nominal
   * - XA2, XB2
     - pfet_01v8_lvt
     - 24.00
     - 0.35
     - 8
     - stage 2 pair
   * - XRA2, XRB2
     - res_high_po_0p35
     - 0.35
     - 13.60
     -
     - stage 2 loads, 14.5 kOhm
   * - XTD
     - pfet_01v8_lvt
     - 41.79
     - 0.50
     - 21
     - decision tail, 26 uA nominal
   * - XDA, XDB
     - pfet_01v8_lvt
     - 8.00
     - 0.35
     - 4
     - decision pair
   * - XMA, XMB
     - nfet_01v8_lvt
     - 4.00
     - 0.35
     - 2
     - decision mirror
   * - XO
     - nfet_01v8_lvt
     - 2.00
     - 0.35
     - 1
     - trip device, one mirror finger
   * - XOL
     - pfet_01v8_lvt
     - 9.95
     - 0.50
     - 5
     - trip load, 6.3 uA nominal
   * - XHS
     - pfet_01v8_lvt
     - 0.84
     - 0.50
     - 1
     - hysteresis source, about 1 uA
   * - XHW
     - pfet_01v8
     - 0.42
     - 0.15
     - 1
     - hysteresis switch
   * - XYE
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
     - holds ``y`` low while disabled
   * - XIP, XIN
     - pfet_01v8, nfet_01v8
     - 1.00, 0.42
     - 0.15
     - 1
     - inverter ``y`` to ``yb``
   * - XJP, XJN
     - pfet_01v8, nfet_01v8
     - 1.00, 0.42
     - 0.15
     - 1
     - inverter ``yb`` to ``zb``
   * - XNP1 to XNP3, XNN1 to XNN3
     - pfet_01v8, nfet_01v8
     - 3.00, 1.00
     - 0.15
     - 1
     - ``out`` = nor(``zb``, ``en_b``, ``blank``), as in the first channel

The resistor values are those of the operating point at tt (``V/I`` of each load). The nominal tail currents are the finger counts times 1.25 uA, the current of one XLD finger. The measured stage 1 device current is 98 uA at tt (vbl 0.30 V) and 84 to 95 uA at slow_hot (vbl 0.40 to 0.25 V). ``python3 doc/probes/comparator.py --netlist two_stage_local`` prints the subcircuit.

Candidates
----------

.. list-table::
   :header-rows: 1

   * - candidate
     - stage 1
     - later linear stages
     - decision stage
   * - ``two_stage_local``
     - as ``two_stage_high``, tail on the local bias
     - as ``two_stage_high``, tail on the local bias
     - tail on the local bias
   * - ``two_stage_high``
     - 220 uA, pair 140/0.5 um, 3.5 um high_po loads
     - 60 uA, pair 24/0.35 um, 13.6 um high_po loads
     - 30 uA
   * - ``two_stage``
     - as ``two_stage_high``
     - 60 uA, pair 24/0.35 um, 2.0 um xhigh_po loads
     - 30 uA
   * - ``two_stage_narrow``
     - as ``two_stage`` with a pair of 100/0.5 um
     - as ``two_stage``
     - 30 uA
   * - ``review``
     - 120 uA, pair 48/0.35 um, 6.4 um high_po loads
     - two of 40 uA, pair 12/0.35 um, 2.65 um xhigh_po loads
     - 30 uA

``review`` is the chain of the design review (120, 40 and 40 uA) with this decision stage. Every candidate shares the decision stage, hysteresis source and output gate, whose tails are on the local bias in ``two_stage_local``.

Method
------

The probe replaces ``sfs_comparator`` in the small flavour's schematic netlist and runs these decks at each corner.

- The comparator alone with the bias block, inputs from ideal sources at 0.3 V: the supply current with the input 1.67 mV below ``inn``, the gain and -3 dB frequency of stage 1 and of the chain up to the last linear node (``.ac`` at balance), and the input device's gm/ID and cgg. The -3 dB frequency is the first point of a grid of 40 per decade below 0.707 of the low-frequency gain.
- The same with every kit resistor replaced by a linear resistor of its operating value, for the input-referred noise density (``.noise``). The kit's body resistor is behavioural and silent in ``.noise``.
- The channel at threshold code +1 in timing mode, with the anode ramped at 4 mV/us through the trip and back through a 1 Ohm source. The rising and falling trips are given above the anode's rest, and the decision stage's trip is read on the last linear node at the rising trip.
- The ``hysteresis`` bench of the project as built (DC sweeps, both modes, vbl 0.25, 0.30 and 0.40 V), for the ``fall_margin`` row.
- The channel's ``.noise`` from 100 kHz to 10 GHz at the stage 1 output and at the last linear node, timing mode, code +1, with the linear resistors.
- One photon at code +1 with the SiPM equivalent circuit of the ``step`` bench, in timing mode and in ToT mode at ToT code 0. The decision delay runs from the anode crossing ``vth`` to ``out`` crossing half supply. The slope of the last linear node is taken where that node crosses the decision stage's trip level, and the slope of stage 1 where its output crosses zero.
- The channel's operating point at vbl 0.25 and 0.40 V, timing mode, with VDS and VDSAT of every device of L 0.35 um or more. XO, XOL and XHS swing rail to rail by design and are left out.

Results
-------

``python3 doc/probes/comparator.py --corner tt slow_hot two_stage review two_stage_narrow`` at commit 7a43f82, ``python3 doc/probes/comparator.py --corner tt slow_hot two_stage_high`` at commit 171aa96, and ``python3 doc/probes/comparator.py --corner tt slow_hot two_stage_local`` at commit e3f946e, each after ``make build-all``, small flavour, schematic. The decks of the earlier candidates are the same at all three commits. The first run stopped at ``two_stage_narrow`` slow_hot, whose ToT-mode operating point landed on the resistor's false root (see below), so that column is missing. The noise densities are at 10 MHz, where the spectra are within 3% of their 100 MHz value.

.. list-table::
   :header-rows: 1

   * - quantity
     - ``two_stage_local`` tt
     - ``two_stage_local`` slow_hot
     - ``two_stage_high`` tt
     - ``two_stage_high`` slow_hot
     - ``two_stage`` tt
     - ``two_stage`` slow_hot
     - ``two_stage_narrow`` tt
     - ``review`` tt
     - ``review`` slow_hot
   * - comparator current, uA
     - 279.0
     - 263.3
     - 276.1
     - 270.6
     - 276.1
     - 270.6
     - 273.2
     - 212.1
     - 207.4
   * - channel current, uA
     - 314.9
     - 299.3
     - 312.0
     - 306.7
     - 311.9
     - 306.7
     - 309.0
     - 248.1
     - 243.4
   * - first-stage gain
     - 4.28
     - 3.82
     - 4.30
     - 3.92
     - 4.30
     - 3.92
     - 3.99
     - 3.06
     - 2.89
   * - first-stage -3 dB, MHz
     - 891
     - 841
     - 891
     - 841
     - 891
     - 841
     - 1000
     - 1413
     - 1334
   * - gain to the last linear node
     - 13.4
     - 11.1
     - 13.5
     - 11.6
     - 13.5
     - 11.6
     - 12.6
     - 23.0
     - 19.0
   * - -3 dB to the last linear node, MHz
     - 596
     - 562
     - 596
     - 562
     - 596
     - 562
     - 631
     - 398
     - 376
   * - input noise of stage 1 at 10 MHz, nV/rtHz
     - 5.01
     - 6.03
     - 4.99
     - 5.91
     - 4.99
     - 5.91
     - 5.41
     - 7.09
     - 8.33
   * - input noise of the chain at 10 MHz, nV/rtHz
     - 5.55
     - 6.83
     - 5.53
     - 6.67
     - 5.53
     - 6.67
     - 5.99
     - 8.53
     - 10.26
   * - input noise of the chain at 100 MHz, nV/rtHz
     - 5.47
     - 6.76
     - 5.46
     - 6.60
     - 5.46
     - 6.60
     - 5.89
     - 8.32
     - 10.08
   * - stage 1 source, V
     - 0.861
     - 0.838
     - 0.862
     - 0.842
     - 0.862
     - 0.842
     - 0.882
     - 0.776
     - 0.771
   * - stage 1 drain, V
     - 0.437
     - 0.409
     - 0.440
     - 0.430
     - 0.440
     - 0.430
     - 0.433
     - 0.418
     - 0.409
   * - input pair gm/ID, 1/V
     - 12.8
     - 11.8
     - 12.8
     - 11.6
     - 12.8
     - 11.6
     - 11.7
     - 11.1
     - 10.3
   * - input device cgg, fF
     - 208
     - 218
     - 209
     - 222
     - 209
     - 222
     - 164
     - 56
     - 59
   * - half-width offset ln 2 over gm/ID, mV
     - 54
     - 59
     - 54
     - 60
     - 54
     - 60
     - 59
     - 62
     - 67
   * - decision delay, timing mode, ns
     - 1.65
     - 1.94
     - 1.60
     - 1.85
     - 1.60
     - 1.85
     - 1.58
     - 1.65
     - 1.88
   * - out falls, timing mode
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - decision delay, ToT mode, ns
     - 1.68
     - 1.99
     - 1.64
     - 1.91
     - 1.65
     - 1.91
     - 1.61
     - 1.70
     - 1.98
   * - out falls, ToT mode
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ToT at code 0, ns
     - 204
     - 238
     - 203
     - 235
     - 202
     - 234
     - 203
     - 201
     - 235
   * - blank after out falls, ns
     - 111
     - 117
     - 111
     - 117
     - 111
     - 117
     - 111
     - 111
     - 117
   * - static trip above rest, mV
     - 1.85
     - 1.64
     - 1.88
     - 1.71
     - 1.88
     - 1.71
     - 1.89
     - 1.83
     - 1.63
   * - falling trip above rest, mV
     - 1.50
     - 1.34
     - 1.53
     - 1.41
     - 1.53
     - 1.41
     - 1.52
     - 1.62
     - 1.45
   * - hysteresis, mV
     - 0.348
     - 0.305
     - 0.349
     - 0.297
     - 0.349
     - 0.297
     - 0.365
     - 0.209
     - 0.185
   * - fall_margin (bench), mV
     - 1.55
     - 1.35
     - 1.55
     - 1.45
     - failed
     - 1.45
     - 1.55
     - 1.65
     - 1.55
   * - hysteresis (bench), mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - failed
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - trip above the last node's zero crossing, input mV
     - 0.099
     - 0.143
     - 0.131
     - 0.210
     - 0.131
     - 0.210
     - 0.138
     - 0.085
     - 0.140
   * - decision trip on the last linear node, mV
     - 1.3
     - 1.6
     - 1.8
     - 2.4
     - 1.8
     - 2.4
     - 1.7
     - 2.0
     - 2.7
   * - noise at the last linear node, uV rms
     - 2551
     - 2465
     - 2557
     - 2520
     - 2560
     - 2523
     - 2568
     - 5011
     - 4770
   * - slope there at the decision trip, mV/ns
     - 118.3
     - 93.2
     - 114.5
     - 96.8
     - 119.2
     - 97.2
     - 121.2
     - 149.0
     - 118.5
   * - sigma_v over slope, last node, ps
     - 22
     - 26
     - 22
     - 26
     - 21
     - 26
     - 21
     - 34
     - 40
   * - noise at the stage 1 output, uV rms
     - 880
     - 897
     - 882
     - 906
     - 882
     - 906
     - 911
     - 1000
     - 1065
   * - stage 1 slope at its zero crossing, mV/ns
     - 58.4
     - 53.9
     - 58.7
     - 55.2
     - 58.7
     - 55.2
     - 61.8
     - 62.7
     - 58.0
   * - sigma_v over slope, stage 1, ps
     - 15
     - 17
     - 15
     - 16
     - 15
     - 16
     - 15
     - 16
     - 18
   * - least margin above VDSAT, mV
     - 100 (XDA at 0.25 V)
     - 62 (XDA at 0.25 V)
     - 97 (XT1 at 0.4 V)
     - 38 (XT1 at 0.4 V)
     - 97 (XT1 at 0.4 V)
     - 38 (XT1 at 0.4 V)
     - 78 (XT1 at 0.4 V)
     - 68 (XDA at 0.4 V)
     - 42 (XDA at 0.4 V)

The decision row of sanfrontsizer architecture (Jitter budget) is 2 ns at tt and 3 ns at every other corner on the extracted netlist. With 30% added for extraction, ``two_stage_local`` gives 2.15 ns (timing) and 2.18 ns (ToT) at tt, just over the row, and 2.52 and 2.59 ns at slow_hot, inside it. ``two_stage_high`` is about 0.05 ns faster at tt and 0.1 ns faster at slow_hot, where it draws 271 uA against 263 uA.

Stage 1 of ``two_stage_local`` has a gain of 4.28 and 891 MHz at tt, and 5.0 nV/rtHz of its own. The chain to the last linear node gives 5.6 nV/rtHz at tt, inside the 6 nV/rtHz target, and 6.8 nV/rtHz at slow_hot, where the stage 1 gain falls to 3.82. The ``review`` chain misses the noise target by about 40% (8.5 nV/rtHz at tt), because its first stage gains only 3.1 and its second and third stages add almost as much noise as the first, and its sigma_v over slope at the last linear node is 34 ps against 21 ps.

Input pair
----------

.. list-table::
   :header-rows: 1

   * - candidate, corner
     - gm/ID
     - cgg per device
     - ln 2 over gm/ID
   * - ``two_stage_local``, tt
     - 12.8
     - 208 fF
     - 54 mV
   * - ``two_stage_local``, slow_hot
     - 11.8
     - 218 fF
     - 59 mV
   * - ``two_stage_narrow``, tt
     - 11.7
     - 164 fF
     - 59 mV
   * - ``review``, tt
     - 11.1
     - 56 fF
     - 62 mV

The half-width input fault gives about ln 2 over gm/ID of offset, which is 54 to 59 mV for ``two_stage_local`` against the 52 mV trim range. The inversion level was chosen for the noise and the gain, not for this figure. The gate capacitance of the ``two_stage_local`` pair (208 fF at tt) is part of the anode's 2 pF and comes out of ``c_in``. ``two_stage_narrow`` saves 45 fF per device and gives a stage 1 gain of 3.99 and 6.0 nV/rtHz for the chain at tt.

Hysteresis and re-triggering
----------------------------

The hysteresis of the ramp is 0.35 mV at tt and 0.31 mV at slow_hot for ``two_stage_local``, and the falling trip stays 1.3 to 1.5 mV above the anode's rest at code +1. That meets the hysteresis row of the same section, and it is not enough on the code-0 ToT trailing edge (about 26 mV/us through about 200 uV rms, which is the 880 uV at the stage 1 output over its gain of 4.28), where the level-crossing estimate in sanfrontsizer architecture (Jitter budget) gives 0.4 to 1.8 extra pulses per edge at 0.3 mV. Five times the input noise (about 1 mV) would leave a falling trip only 0.6 to 0.9 mV above rest at code +1 before any offset.

The one-shot that drives ``blank`` already holds ``out`` low after it falls in ToT mode. The probe measured it at 111 ns at tt and 117 ns at slow_hot after ``out`` falls, for every candidate. Blanking is therefore recommended over larger hysteresis, with the hysteresis kept near 0.3 mV for the timing mode. ``extra_pulses`` with the noise sources on has not been counted.

Limits and open points
----------------------

- With its tails on ptail (``two_stage_high``), the stage 1 tail XT1 keeps only 38 mV above VDSAT at vbl 0.40 V and slow_hot (VDS 0.225 V, VDSAT 0.186 V), below the 50 mV rule, because ptail's diode sets that VDSAT. The local bias of ``two_stage_local`` raises the least margin to 62 mV there (XDA at vbl 0.25 V). It costs tails of about twice the width (312 um for stage 1), and its current falls further at slow_hot (263 uA against 271 uA for ``two_stage_high``), which lowers the stage 1 gain there.
- The stage 1 gain is 3.82 at slow_hot. The target of 4 is stated at tt, where it is 4.28.
- The tails of the local bias are counted at 1.4 uA a finger against 1.25 uA in XLD, so that stage 1 runs near 100 uA a side at tt. Counted at 1.25 uA, stage 1 ran at 109 uA a side with its drains at 0.49 V and the comparator at 308 uA (operating point of a stopped run at commit 65fefb1).
- The xhigh_po resistor model has a false root with a load node some megavolts below ground. The transient's operating point in ToT mode landed on it with ``two_stage_narrow`` at tt without ``.nodeset``, with ``two_stage`` at slow_hot with ``.nodeset`` on the stage outputs only, and with ``two_stage_narrow`` at slow_hot even with ``.nodeset`` on the resistors' inner nodes as well. The high_po loads of ``two_stage_high`` did not show it, which is why that chain is recommended over ``two_stage``, whose figures are otherwise the same. The probe fails a run whose operating point is outside the supply, and every bench that runs this comparator should carry the same starting points on the stage outputs.
- In ToT mode the transient's operating point puts the anode and ``vth`` about 40 to 50 mV below vbl, drifting by a few mV over 1.5 us, with every candidate alike, so it does not come from the comparator. The ToT-mode delays start from that point. The cause was not pursued.
- The project's ``hysteresis`` bench reads no hysteresis with these chains (its DC sweeps trip up and down at the same step), so its ``fall_margin`` is the rising trip. With ``two_stage`` at tt it failed outright, because ``out`` did not fall within the sweep at vbl 0.25 V in ToT mode. The trips and hysteresis of the ramp are the ones to use.
- The current of the disabled comparator was not measured. With ptail at vdd, XLP turns off and ``pb`` is left to the diode XLD, so the tails only leak, and a switch that pulls ``pb`` to vdd while disabled would make that certain.
- Everything here is on the schematic. The first-stage bandwidth and the decision delay must be measured again on the extracted netlist, and the noise sources, the Monte Carlo jitter and the offset Monte Carlo were not run.
