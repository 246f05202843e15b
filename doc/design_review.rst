Design review
=============

The findings of the design reviews of the plan, the cases measured on the first channel, and the repairs that the review of the first channel asked for, each with the fix taken and the test or run that covers it. A run that does not exist yet is marked as not built. Sign-off figures come from the runs named in the channel datasheet.

First round
-----------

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
     - I0 = (Q1 - C_slow Vth) / 180 ns at threshold code +2, in the sizer. The sizer also predicts the 1-photon ToT: the charge above threshold less the avalanche's quench at its latch current, over I0, less the time Rq N Cd^2 / C_slow for which the cells' own capacitance trails the falling anode, plus the decision delay. A charge budget of the large flavour's pulse on the schematic found the trailing cells holding 22 fC that the earlier formula counted as work for the sink.
     - ``tests/test_sizing.py::test_i0_from_threshold_code_two`` against a hand value; ``tests/test_channel.py::test_predicted_tot_against_one_photon`` holds the prediction to the transient within 10 % for both flavours; the ``tot`` bench holds ``tot_longest`` at every corner.
   * - R2
     - A binary ToT DAC sinks nothing at code 0, so the anode never returns, and code 31 gives about 1 ns.
     - major
     - Offset DAC, I = I0 + code Istep, with I0 in whole units of Istep and code 31 sized for about 12 ns with the comparator's delay.
     - ``tests/test_channel.py::test_two_photons_a_microsecond_apart_give_two_pulses``; the ``tot`` bench at codes 0 and 31, every corner.
   * - R3
     - The ``tot`` bench fired 20, 35 and 50 cells of the 17-cell large flavour.
     - blocker
     - Fired counts come from the flavour file, and a count above N is refused.
     - ``tests/test_flavour.py::test_fired_count_just_above_microcells``; the ``tot`` bench reads the counts from the sizing record (1 to 17 in the large flavour).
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
     - Thirty events give a 13 % error on the rms, so the seed decides the cross-check.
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
     - The tool writes the section's includes as a header, and CI is budgeted by process count on 2 cores. The benches simulate the extraction with Magic's fingers merged into parallel groups, which ngspice evaluates ten times faster.
     - ``tests/test_pdk.py::test_header_loads_the_same_models_as_lib``; ``tests/test_extract.py``. The CI timing is in ``doc/ci_budget.rst``.
   * - C1
     - The jitter bench leaves out the gain stage's noise, which reaches the input almost undivided when the preamplifier gain is near 1.
     - major
     - The jitter method must add a group for the gain stage and inverter, sized by ``.noise`` at the trip point, with the static rms check at its output.
     - Not built (jitter method, on ``signoff/pending``).
   * - C2
     - Hysteresis of a few mV at the input puts the falling trip at code +1 below the anode's rest voltage, so ``out`` latches high.
     - major
     - The replica holds the same current density as the clamp in both modes, so the servo's output and its error do not move between them. Measured statically, the comparator as built has no hysteresis to speak of (under 0.01 mV); the 0.45 mV (schematic) and 1.15 to 1.39 mV (extracted) that the ramped bench printed were its delay times the ramp.
     - Own row ``fall_margin`` of the ``hysteresis`` bench: static trip points from DC sweeps of the anode, at vbl 0.25, 0.30 and 0.40 V, both modes, every corner.
   * - C3
     - The port allows vbl from 0.25 V to 0.40 V but the channel was sized and checked at 0.30 V only.
     - major
     - Headroom of 50 mV checked at 0.25, 0.30 and 0.40 V at every corner, both modes, DACs in use, comparator near its balance.
     - Own row ``headroom`` on the extracted cell and ``tests/test_sizing.py::test_headroom_over_the_baseline_range`` on the schematic; ``power``, ``hysteresis``, ``rest`` and ``impedance`` run over the range too. The ToT, two-photon, kick, toggle, step and threshold benches run at 0.30 V only (``signoff/pending``).

Second round: the clamp in ToT mode
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The ToT-mode follower carries I0 in weak inversion and keeps sourcing 24 of the 41 fC the sink removes; 1-photon ToT 433 ns at tt.
     - blocker
     - The clamp's follower and sink sit on a node of their own, joined to the anode by a hold switch that opens while ``out`` is high, so the follower's current never reaches the anode during a pulse. Probe in ``doc/probes/tot_clamp.rst`` (the built stage reproduced at 436 ns; this arrangement 185 ns). The hold switch is 1 um long, so the anode keeps a photon's charge for the comparator's decision; with a 0.15 um switch the extracted small flavour missed single photons at fast_cold.
     - ``tot`` bench, ``tot_longest`` at every corner; ``tests/test_channel.py::test_predicted_tot_against_one_photon``.
   * - M2
     - The servo winds up during the pulse and ``out`` fires again after 2 to 50 photons (after 1 in the large flavour).
     - blocker
     - The servo senses the follower's own node, which stays put while the hold switch is open, so it sees no error during a pulse.
     - Own row ``extra_pulses`` of the ``tot`` bench, over every fired count of both flavours at codes 0 and 31, every corner.
   * - M3
     - The threshold resistor simulates at 21.2 kOhm against a sized 16.6 kOhm, and the ToT mirror divides by 9.50 where 9.18 was drawn.
     - major
     - Resistors from an ngspice sweep of the kit's model at the drawn width and length (``sanfrontsizer/passives.py``). The sizer trims the DAC reference, the threshold units and the resistor against an operating point at tt, and draws the ToT mirror and its reference of identical fingers.
     - ``tests/test_sizing.py::test_dac_currents_against_the_operating_point``, ``test_threshold_lsb_is_a_third_of_the_step``, ``test_threshold_resistor_against_its_own_operating_point``.
   * - T1
     - A switch that opens the follower's source lets it float; closing it kicks about 2 fC into the anode.
     - blocker
     - No node floats: the follower's node keeps its sink while the hold switch is open. The ToT sink is steered, break before make, between the anode and a dump follower whose gate is the clamp's, with a keeper of I0, so ``md`` stays near the anode's rest in both states and brings little charge when it steers back. The steering switch cancels the charge of the hold and restore switches that close as it opens (``doc/probes/steering.rst``). The kick is the charge around the instant the sink lets go, so the sink's current during the steering delay is not counted as a kick; the delay is printed beside it.
     - Own row ``kick`` of the ``kick`` bench: the charge that leaves the anode when ``out`` falls, with the anode held at rest, at most 0.1 fC.
   * - T2
     - The follower's gate differs by 116 to 184 mV between modes, so raising ``en_tot`` lifts the anode and fires ``out`` about ten times.
     - major
     - One follower and one sink serve both modes at the same current, so the gate stays within a few mV; a static switch joins the follower's node to the anode in timing mode.
     - Own row ``false_pulses`` of the ``toggle`` bench: start-up and ``en_tot`` and ``en`` toggled, no pulse later than the settling time stated in the datasheet.
   * - T3
     - A switch in the follower's path adds about 10 kOhm in timing mode and starves the servo at vbl 0.40 V, 1.14 V.
     - major
     - The timing-mode switch carries no DC current (the sink is on the follower's node) and is a 16 um low-threshold device.
     - Own rows ``anode_impedance`` (at most the first channel's 3.38 kOhm at slow_hot) and ``headroom`` at vbl 0.25 to 0.40 V.
   * - T4
     - After the pulse the clamp rings with a period of 2.3 us, so a dark count 0.3 to 2.5 us later has its ToT moved by -118 to +74 ns.
     - major
     - The servo sees no pulse (M2), and a restore switch in parallel with the hold switch drains the charge left above rest while ``out`` is blanked after each pulse.
     - Own row ``tot_shift`` of the ``twophoton`` bench, second photon at 0.3, 1 and 2 us, at most 10 %.
   * - T5
     - With ``en`` low in ToT mode nothing pulls the anode down, and about 100 dark counts eat the overvoltage.
     - minor
     - The hold switch closes whenever ``out`` is low, and ``out`` is low when ``en`` is, so the follower and its sink keep the anode.
     - ``tests/test_channel.py::test_disabled_channel_keeps_its_anode_through_dark_counts``.
   * - L1 to L6
     - The LDO's findings.
     - blocker to minor
     - As in the plan.
     - Not built (LDO).

Third round: the timing path
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - J1
     - The two servos passed their wideband noise to the follower gates: 223 uV at the anode and 193 uV at the reference node (tt), against about 45 uV each.
     - blocker
     - Each servo has a 0.25 uA tail, its branch currents mirrored 10 to 1 onto the follower's gate by long devices, and 1.8 pF on that gate, so its loop sits at a few tens of kHz (``doc/probes/servo_noise.rst``, which reproduced 219.5 and 177.2 uV with the first servo). The blanking timer keeps its own whole fingers of the servo's 2 uA bias diode.
     - Own row ``servo_noise`` of the ``noise`` bench, at most 50 uV, every corner, extracted, both flavours. ``.noise`` by group is printed at the anode, the reference node, the first-stage output and the decision node.
   * - J1b
     - The servo's 10 to 1 mirror, one 6.4 um diode finger against a 0.64 um output, carried 9.0 nA against 12.5 nA at tt.
     - major
     - Diodes of ten fingers of the output's width.
     - ``tests/test_currents.py``.
   * - J2
     - The comparator decides late: gain 2.25 at 89 MHz in the first stage, and a hysteretic stage that flips 4 to 6 ns late.
     - blocker
     - Not built (the timing path's second part).
     - Not built.
   * - J3
     - sigma_v over slope at the first-stage output agreed with the Monte Carlo there, while ``out`` jittered eight to nine times more.
     - major
     - The ``jitter`` bench times ``out`` itself, 100 events a mode in one ngspice process, and prints sigma_v over the slope at the decision node beside it, with the first stage's figures.
     - ``doc/jitter_study.rst`` (200 events on the schematic at tt, both flavours): the decision node's own crossings agree with sigma_v over the slope within 1 %, ``out`` jitters 2.5 to 4.6 times more with the comparator as built, so the acceptance fails until the comparator is rebuilt. ``tests/test_jitter.py``.
   * - J4
     - The kit's poly resistors are silent in ``.noise``, and several ``trnoise`` sources aborted ngspice 45.
     - major
     - The noise deck replaces the threshold resistor by a linear resistor of the value the kit's model has at that operating point. The sources are XSPICE ``filesource`` tables from a fixed numpy seed, one per group, white plus 1/f fitted to ``.noise`` through the transfer from each source.
     - ``tests/test_noise.py::test_sources_reproduce_the_noise_at_the_first_stage`` (schematic, tt, timing mode, within 10 % of ``.noise``); ``test_ngspice_rc_spectrum_gives_kt_over_c_of_the_reference_node``.
   * - J5
     - 100 events 1 us apart on the extracted netlist took 66 minutes on one core.
     - major
     - Each event is its own short ``tran`` from its operating point, with a fresh segment of the noise tables, and the noise below the window's reach is one offset an event at the comparator's input, drawn from the whole channel's ``.noise`` at the decision node from 1 kHz.
     - Run times in ``doc/jitter_study.rst``: 4 to 9 minutes a corner on one core with today's comparator, 41 minutes for the six runs at commit 1d5ab37. The bench runs outside CI (``make jitter``) and is on the open list.
   * - J6
     - The threshold resistor simulated at 21.3 kOhm against the sized 16.6 kOhm.
     - major
     - As M3: the resistor's value comes from a sweep of the kit's model, and the sizer trims it against an operating point.
     - ``tests/test_sizing.py::test_threshold_resistor_against_its_own_operating_point``.
   * - J7, J8
     - The rewritten noise target and the first stage's loads.
     - blocker
     - Not built (the timing path's second part). The probe of candidate chains is in ``doc/probes/comparator.rst``.
     - Not built.
   * - J8b
     - The CI line did not hold the jitter bench.
     - blocker
     - The bench needs 4 to 9 minutes a corner on one core with today's comparator, above the 8 minutes for the large flavour, and the small flavour's timing mode does not fire, so it is not part of ``signoff/channel.toml`` yet.
     - ``doc/ci_budget.rst``; ``signoff/pending`` holds the jitter rows and the run time.
   * - J9
     - The cross-check taken when ``out`` crosses half supply reads a negative slope, because the node has already peaked.
     - major
     - The slope is read where the decision node crosses the decision stage's static trip level (a slow ramp of the anode with no noise), and the bench fails on a slope that is not positive.
     - ``tests/test_jitter.py::test_slope_readout_on_a_ramp`` (against a hand value on a synthetic ramp) and ``test_slope_that_is_not_positive_fails``.
   * - J10
     - A few tenths of a mV of hysteresis chatter on the code-0 trailing edge in noise.
     - major
     - ``out`` is blanked for about 100 ns after it falls in ToT mode (the one-shot of the ToT logic), and the bench counts extra pulses over 100 noisy code-0 trailing edges.
     - ``extra_pulses_noise`` of the ``jitter`` bench, 0 on the extracted small flavour at every corner (``doc/jitter_study.rst``).

Repairs from the review of the first channel
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Every ``pytest.approx`` on a capacitance kept an absolute tolerance of 1 pF, so ``c_in`` at a tenth passed all tests and both sign-offs.
     - major
     - ``abs=0`` or fF on every small quantity.
     - ``tests/test_sizing.py::test_passives``, ``tests/test_sipm.py::test_c_in_gives_the_target_step``; ``tests/test_faults.py::test_c_in_at_a_tenth_fails_the_passives`` applies ``tests/faults/c_in_tenth.patch`` to a copy and sees ``test_passives`` fail; the sign-off fault ``c_in_tenth`` must fail ``spec:anode_step``.
   * - F11
     - The comparator's inputs swapped at its instance passed pytest and both sign-offs; ``out`` rested high in ToT mode.
     - major
     - Own row ``rest_low``: ``out`` at rest, threshold code +1, both modes, vbl 0.25 to 0.40 V, at most 0.1 V.
     - Sign-off fault ``inputs_swapped`` (``tests/faults/inputs_swapped.patch``) must fail ``spec:rest_low``.
   * - F12
     - ``c_in`` at a tenth was caught by no sign-off row.
     - major
     - Own row ``anode_step``: the 1-photon step at the end of the avalanche, recharge ramp extrapolated back, within 10 % of the sized step after extraction.
     - ``step`` bench; sign-off fault ``c_in_tenth`` must fail ``spec:anode_step``.
   * - D1
     - Datasheet: 40 us settling claimed after any start and read as readiness; threshold codes without offset. Crossing rows said not run, though failing.
     - minor
     - Claims narrowed; crossing rows name their failures.
     - Documents only.
