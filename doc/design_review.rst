Design review
=============

The findings of the design review of the plan, and the cases of the second review, with the fix taken and the test or run that covers each. A run that does not exist yet is marked as not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - ToT LSB sized as Q1 over 180 ns ignores the charge left below threshold on the low-frequency anode capacitance, so code 1 gives 121 ns, under the 127 ns floor.
     - blocker
     - I0 = (Q1 - C_slow Vth) / 180 ns at threshold code +2, in the sizer.
     - ``tests/test_sizing.py::test_i0_from_threshold_code_two``. The predicted 1-photon ToT against the transient and the ``tot`` bench are not built.
   * - R2
     - A binary ToT DAC sinks nothing at code 0, so the anode never returns, and code 31 gives about 1 ns.
     - major
     - Offset DAC, I = I0 + code Istep.
     - Not built (ToT DAC, two-photon transient, ``tot`` bench).
   * - R3
     - The ``tot`` bench fired 20, 35 and 50 cells of the 17-cell large flavour.
     - blocker
     - Fired counts come from the flavour file, and a count above N is refused.
     - ``tests/test_flavour.py::test_fired_count_just_above_microcells``. The ``tot`` bench is not built.
   * - R4
     - A 120 uA pair at gm/ID 10 gives about 31 ps of jitter, against a budget that assumed 85 uV.
     - major
     - Preamplifier at 180 uA. The pair runs at gm/ID 11 (0.99 mS a side) rather than 12, so that it keeps 50 mV of headroom at vbl 0.25 V at the slow corner.
     - ``tests/test_sizing.py::test_gm_and_currents_within_acceptance``. The ``.noise`` check and the ``jitter`` bench are not built.
   * - R5
     - The reference node had only 0.15 pF, whose kT/C alone is 170 to 190 uV.
     - major
     - 2 pF of MIM on the reference node (``XCREF``).
     - ``tests/test_sizing.py::test_passives``. The ``.noise`` check from the reference node is not built.
   * - R6
     - One trnoise source at the anode misses the comparator's white noise, which the anode pole filters.
     - major
     - Noise split by origin, each group checked against ``.noise``.
     - Not built (jitter method).
   * - R7
     - Thirty events give a 13% error on the rms, so the seed decides the cross-check.
     - major
     - 100 events in the bench, 200 in the acceptance study.
     - Not built (jitter method).
   * - R8
     - The injector's inner node swings 0.70 V and 0.90 V against 0.5 V for a fired cell.
     - major
     - Replica Cd at the inner node, and the ``calibration_step`` row.
     - Not built (calibration injector, ``cal`` bench).
   * - R9
     - The LDO's compensation capacitor spanned two inversions.
     - blocker
     - ``c_comp`` on a path with exactly one inversion.
     - Not built (LDO).
   * - R10
     - At zero load the LDO's output pole sits at 0.8 MHz, too low for the load step.
     - blocker
     - 20 uA bleed, gain of 2 to 3 to the pass gate, zero-load hand calculation.
     - Not built (LDO).
   * - R11
     - The 120 kOhm divider alone uses most of the 150 uV noise limit.
     - major
     - ``vref`` at 1.2 V with unity feedback.
     - Not built (LDO).
   * - R12
     - CI was budgeted for 8 cores, and ``.lib`` of the combined library costs 7 s a process.
     - blocker
     - The tool writes the section's includes as a header, and CI is budgeted by process count on 2 cores.
     - ``tests/test_pdk.py::test_header_loads_the_same_models_as_lib``. The CI timing is in ``doc/ci_budget.rst``.
   * - C1
     - The jitter bench leaves out the gain stage's noise, which reaches the input almost undivided when the preamplifier gain is near 1.
     - major
     - The preamplifier now has cross-coupled loads in parallel with its diode loads, which raise its gain above 1. The jitter method must add a third noise group for the gain stage and inverter, sized by ``.noise`` at the trip point, with the static rms check at its output.
     - Not built (jitter method, on ``signoff/pending``).
   * - C2
     - Hysteresis of a few mV at the input puts the falling trip at code +1 below the anode's rest voltage, so ``out`` latches high.
     - major
     - The gain stage's cross-pair ratio is 1.25, which bounds the input hysteresis to about half a millivolt. The replica now switches mode with the anode, which removed a 2 mV ToT-mode offset that had put the falling trip 0.75 mV below rest.
     - Own row ``fall_margin`` of the ``hysteresis`` bench, at least 0.5 mV in both modes at every corner. After extraction the worst is 0.86 mV (small) and 1.06 mV (large), both at slow_hot (``signoff run signoff/channel.toml -v``, with ``-D flavour=large -D top=channel_large`` for the large flavour, at commit 8135029).
   * - C3
     - The port allows vbl from 0.25 V to 0.40 V but the channel was sized and checked at 0.30 V only.
     - major
     - Headroom of 50 mV checked at 0.25, 0.30 and 0.40 V at every corner and in both modes. The timing sink's switch was widened and the pair moved to gm/ID 11 to pass at 0.25 V. No 0.45 V option is offered.
     - Own row ``headroom`` of the ``headroom`` bench on the extracted cell, at least 50 mV, and ``tests/test_sizing.py::test_headroom_over_the_baseline_range`` on the schematic. The jitter, ToT and threshold benches at both ends of the range are not built.
