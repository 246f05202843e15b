Jitter bench and its acceptance
===============================

The ``jitter`` bench (``python3 -m sanfrontsizer.measure.jitter``) fires one photon on the SiPM equivalent circuit of the other benches (Vov 0.5 V) at threshold code +1 and ToT code 0, and times the rising edge of ``out`` at half supply. Its figure ``jitter_ps`` is the rms of the arrival times about their mean, the worse of timing and ToT mode. Every event is also read at the decision node, the differential pair that the sizing record names under ``decision`` (``xcomp.pa`` minus ``xcomp.pb`` today, the same pair as ``first_stage``). The node's sigma_v over its slope, taken where it crosses the decision stage's static trip level, is printed beside the Monte Carlo figure.

The bench is written as a command bench of the sign-off, but it is not in ``signoff/channel.toml`` yet, because with today's comparator it takes 4 to 9 minutes a corner on one core (see Run time). Outside the sign-off it runs as ``python3 -m sanfrontsizer.measure.jitter CORNER NETLIST FOLDER [SEED]``, with the corner's models, supply and temperature, and ``make jitter`` runs it on both extracted cells at tt and draws the datasheet's histograms.

Method
------

A first ngspice run holds the static work. It takes the operating point of each mode, then forces the anode through 1 ohm and ramps it at 1 mV/us from 1 mV below its rest to 4 mV above. The anode and the decision node at the instant ``out`` crosses half supply give the static trip levels, and the sign of the node's move from rest to trip orients it, so that it rises toward the trip in every event. A DC sweep is not used, because the SiPM model's avalanche switch sits in its hysteresis band at rest and made every sweep point take about 50 Newton iterations. On the schematic at tt the ramp puts the anode trip 30 uV above a DC sweep's. The same run fires a noiseless photon in timing mode for 200 ns and in ToT mode for 35 ns, which gives the crossing instant, the slope (a centred difference over 100 ps) and, in timing mode, the fall of ``out``. One more at code 0 for 1 us gives the instant at which ``out`` falls in ToT mode.

A second ngspice run holds all the events. Each event is its own ``tran`` from its own operating point, which ngspice finds from the ToT-mode node set in 6 (ToT mode) to 34 (timing mode) iterations on the extracted cell, with the event's static offset as a DC value. Each noise group has one XSPICE ``filesource`` table in which every event has a fresh segment, and ``altermod`` moves the table's time offset and amplitude offset before each event. The first sample of every segment is zero, so that the operating point sees the static offset alone. ngspice reads a table only at its own time points and sets no breakpoints for it, so a longer time step aliases the noise (a 100 ps table into 2 kOhm and 2 pF read 520 uV rms at a 1 ns step against 222 uV at 100 ps), and ``tran`` runs with the table's step as its largest.

.. list-table::
   :header-rows: 1

   * - set
     - mode
     - events
     - run
     - noise step
     - noise on
     - an event fails the bench when
   * - ``timing``
     - timing (``en_tot`` low)
     - 100
     - 30 ns, photon at 10 ns, or from the photon 1.5 times as long as the noiseless pulse took to fall when that is longer
     - 200 ps
     - whole run
     - it does not fire, ``out`` does not fall, or it fires twice or before the photon
   * - ``tot``
     - ToT, code 0
     - 100
     - 30 ns, photon at 10 ns
     - 200 ps
     - whole run
     - it does not fire, or it fires twice or before the photon
   * - ``tail``
     - ToT, code 0
     - 100
     - to 130 ns after the noiseless fall
     - 2 ns
     - from 30 ns before the noiseless fall
     - it does not fire or ``out`` does not fall; further pulses are counted in ``extra_pulses_noise``

A single ToT set at code 0 would need the 200 ps step over the whole run of about 400 ns, so the ToT-mode arrival times and the trailing edges come from separate events at the same codes. The trailing edges use a 2 ns step, which holds the noise up to about the first stage's bandwidth (89 MHz), where the re-triggering is decided. A mode whose noiseless event does not fire fails the bench with that reason, and its noisy set is not run. The seed is ``SIGNOFF_SEED``, or 1 when it is not set, and each set draws from its own stream of it.

The noise sources are those of the ``noise`` bench: one ``.noise`` analysis of both modes from 1 kHz to 10 GHz, each group's source fitted as white plus 1/f through the transfer from its injection point, placed inside the cell by ``noise.insert``, and drawn as tables by ``noise.tables``.

Static offsets
--------------

Noise below one over a set's window cannot be held by the window's table, so it enters each event as a static offset. A group's own density drawn as a DC value would act through the circuit's DC response, and the servos cancel a DC current at the anode and the reference node while a DC error at a servo's input reaches its node one to one. The first run with the noise bench's sources did exactly that: the servo groups' offsets came to about 2 mV rms against a static trip of 1.85 mV, and a third of the ToT-mode events started with ``out`` high or did not fire. The offset is therefore taken from the whole channel: the total ``.noise`` at the decision node from 1 kHz up to one over the window, referred to the comparator's input through the gain from the comparator's source at 1 kHz, and drawn once an event as the comparator source's amplitude offset. Every other source has no offset. On the extracted small flavour the offset is 165 to 181 uV rms for the 30 ns ToT-mode window and 156 to 167 uV for the 160 ns trailing edges (``offset_tot_uv``, ``offset_tail_uv``, runs at commit 1d5ab37).

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``jitter_ps``
     - rms arrival time at ``out``, worse mode; printed only when both modes complete
   * - ``jitter_timing_ps``, ``jitter_tot_ps``
     - the same for each mode
   * - ``sigma_v_<mode>_uv``
     - rms of the oriented decision node over the events, at the noiseless event's crossing instant
   * - ``slope_<mode>_mv_per_ns``
     - the noiseless decision node's slope at its static trip level; a slope that is not positive fails the bench
   * - ``estimate_<mode>_ps``
     - sigma_v over the slope
   * - ``node_jitter_<mode>_ps``
     - rms of the instants at which the decision node crosses its trip level
   * - ``first_...``
     - the same four figures at the first-stage pair
   * - ``fired_timing``, ``fired_tot``
     - events that fired and fell as required
   * - ``extra_pulses_noise``
     - pulses beyond one per event over the 100 trailing edges at code 0
   * - ``trip_<mode>_mv``, ``decision_trip_<mode>_mv``
     - static trip of the anode above its rest, and of the oriented decision node
   * - ``quiet_delay_<mode>_ns``, ``quiet_tot_ns``
     - noiseless delay from the photon to ``out``, and the noiseless 1-photon ToT at code 0
   * - ``timing_stop_ns``
     - length of each timing-mode event
   * - ``offset_<set>_uv``
     - rms of the static offsets of a set, at the comparator's input
   * - ``white_<group>_<mode>``
     - white density of each group's source, in A^2/Hz or V^2/Hz
   * - ``events_s``, ``run_s``
     - wall time of the event run and of the whole bench

The arrival times of each mode are saved as ``arrivals_<mode>.txt`` in the bench's folder. ``python3 -m sanfrontsizer.measure.histogram ARRIVALS PNG [TITLE]`` draws their histogram for the datasheet.

Acceptance study
----------------

The Monte Carlo jitter at ``out`` must agree with sigma_v over the slope at the decision node within 25 %, with 200 events on the schematic at tt. The study ran as ``python3 doc/jitter_study.py --flavour FLAVOUR FOLDER`` at commit 1d5ab37 (seed 1, the noise bench's sources), and it does not pass for either flavour.

.. list-table::
   :header-rows: 1

   * - figure (schematic, tt, 200 events a set)
     - small, timing
     - small, ToT
     - large, timing
     - large, ToT
   * - events fired
     - noiseless event does not fire, not run
     - 200
     - 200
     - 200
   * - jitter at ``out``
     -
     - 220.9 ps
     - 379.4 ps
     - 183.6 ps
   * - sigma_v at the decision node
     -
     - 496 uV
     - 479 uV
     - 475 uV
   * - slope at the static trip level
     -
     - 7.11 mV/ns
     - 5.80 mV/ns
     - 6.42 mV/ns
   * - sigma_v over the slope
     -
     - 69.7 ps
     - 82.5 ps
     - 73.9 ps
   * - decision node's own crossings
     -
     - 70.1 ps
     - 87.7 ps
     - 74.4 ps
   * - ratio of ``out`` to sigma_v over the slope
     -
     - 3.17
     - 4.60
     - 2.48
   * - noiseless delay from the photon to ``out``
     -
     - 5.1 ns
     - 6.1 ns
     - 5.1 ns
   * - extra pulses on 200 trailing edges
     -
     - 0
     -
     - 0

The statistic holds at the node where it is taken: the decision node's own crossings agree with sigma_v over the slope within 1 % in ToT mode for both flavours, and within 7 % in the large flavour's timing mode. The comparator as built decides after that node, in the hysteretic gain stage that follows it, and ``out`` jitters 2.5 to 4.6 times more. In the small flavour a 1-photon event at code +1 does not switch ``out`` in timing mode at all. The comparator is rebuilt with the timing path's second part, and the study is repeated on it. An earlier run of the study with a single white current at the anode in place of the noise bench's sources (commits 9bf598f and f5a8f39) gave ratios of 2.9 to 4.9.

The small flavour's run took 257 s on one core for 200 ToT-mode events and 200 trailing edges, and the large flavour's 594 s with its 200 timing-mode events as well, both on the 8-core machine, started while the extracted runs below were still going.

Extracted netlist
-----------------

``python3 -m sanfrontsizer.measure.jitter CORNER build/extracted/channel_FLAVOUR.merged.spice build/jitter/FLAVOUR_CORNER`` at commit 1d5ab37, seed 1, six runs at once on one core each of the 8-core machine. The small flavour's noiseless event in timing mode does not fire at any corner, so its bench fails with that reason and its timing-mode set is not run. The large flavour fires in both modes at every corner and prints ``jitter_ps``.

.. list-table::
   :header-rows: 1

   * - figure (extracted, 100 events a set)
     - small tt
     - small slow_hot
     - small fast_cold
     - large tt
     - large slow_hot
     - large fast_cold
   * - jitter at ``out``, timing mode
     - not run
     - not run
     - not run
     - 1015.4 ps
     - 1174.4 ps
     - 860.3 ps
   * - sigma_v over the slope, timing mode
     -
     -
     -
     - 135.1 ps
     - 197.2 ps
     - 96.2 ps
   * - decision node's own crossings, timing mode
     -
     -
     -
     - 132.4 ps
     - 204.6 ps
     - 96.4 ps
   * - jitter at ``out``, ToT mode
     - 420.7 ps
     - 499.0 ps
     - 343.8 ps
     - 290.4 ps
     - 365.5 ps
     - 222.8 ps
   * - sigma_v over the slope, ToT mode
     - 95.4 ps
     - 113.3 ps
     - 71.5 ps
     - 85.9 ps
     - 126.9 ps
     - 65.8 ps
   * - decision node's own crossings, ToT mode
     - 90.8 ps
     - 113.0 ps
     - 71.9 ps
     - 87.3 ps
     - 120.6 ps
     - 66.7 ps
   * - noiseless delay to ``out``, timing and ToT mode
     - does not fire, 11.1 ns
     - does not fire, 13.1 ns
     - does not fire, 9.5 ns
     - 14.3 ns, 10.4 ns
     - 17.2 ns, 12.7 ns
     - 11.7 ns, 8.5 ns
   * - static offsets, ToT set and trailing edges
     - 174, 162 uV
     - 181, 167 uV
     - 165, 156 uV
     - 171, 161 uV
     - 178, 165 uV
     - 163, 155 uV
   * - extra pulses on 100 trailing edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bench time
     - 291 s
     - 256 s
     - 312 s
     - 519 s
     - 525 s
     - 531 s

Run time
--------

A ToT-mode event (30 ns at a 200 ps step) costs about 2 s on one core, a trailing edge about 3 s, and a large-flavour timing-mode event, which must run until ``out`` falls 92 to 121 ns after the photon, about 8 s. On the extracted cell a Newton iteration takes about 1.8 ms, nearly all of it in the transistor models, and a time point about 3 iterations (``rusage`` of one ToT-mode event at tt: 244 time points, 750 iterations, 2.1 s). These per-event costs were measured at commit f79892e, on the machine of that run. At commit 1d5ab37, on an 8-core machine, the six runs of the table above took 41 minutes of one core in all, 256 to 312 s for the small flavour and 519 to 531 s for the large one. That is 20 minutes on the two cores of CI, which the 17.5 minutes that CI took on two cores of this machine at commit 2cce558 leave room for, but the 53 minutes of the 2d3f061 run on a slower machine do not (``doc/ci_budget.rst``). The large flavour's runs exceed the plan's 8 minutes a corner, and the small flavour's timing mode does not fire, so the bench is not in ``signoff/channel.toml`` until the rebuilt comparator shortens the timing-mode events and the decision, and the run time is on ``signoff/pending``.
