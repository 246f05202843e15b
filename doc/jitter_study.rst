Jitter bench and its acceptance
===============================

The ``jitter`` bench (``python3 -m sanfrontsizer.measure.jitter``, a command bench of ``signoff/channel.toml``) fires one photon on the SiPM equivalent circuit of the other benches (Vov 0.5 V) at threshold code +1 and ToT code 0, and times the rising edge of ``out`` at half supply. Its figure ``jitter_ps`` is the rms of the arrival times about their mean, the worse of timing and ToT mode. Every event is also read at the decision node, the differential pair that the sizing record names under ``decision`` (``xcomp.pa`` minus ``xcomp.pb`` today, the same pair as ``first_stage``). The node's sigma_v over its slope, taken where it crosses the decision stage's static trip level, is printed beside the Monte Carlo figure.

Method
------

A first ngspice run holds the static work. It takes the operating point of each mode, then forces the anode through 1 ohm and ramps it at 1 mV/us from 1 mV below its rest to 4 mV above. The anode and the decision node at the instant ``out`` crosses half supply give the static trip levels, and the sign of the node's move from rest to trip orients it, so that it rises toward the trip in every event. A DC sweep is not used, because the SiPM model's avalanche switch sits in its hysteresis band at rest and made every sweep point take about 50 Newton iterations. On the schematic at tt the ramp puts the anode trip 30 uV above a DC sweep's. The same run fires a noiseless photon in timing mode for 200 ns and in ToT mode for 35 ns, which gives the crossing instant, the slope (a centred difference over 100 ps) and, in timing mode, the fall of ``out``. One more at code 0 for 1 us gives the instant at which ``out`` falls in ToT mode.

A second ngspice run holds all the events. Each event is its own ``tran`` from its own operating point, which ngspice finds from the ToT-mode node set in 6 (ToT mode) to 34 (timing mode) iterations on the extracted cell, with the group's static offset as a DC value. Each noise group has one XSPICE ``filesource`` table in which every event has a fresh segment, and ``altermod`` moves the table's time offset and amplitude offset before each event. The first sample of every segment is zero, so that the operating point sees the static offset alone. ngspice reads a table only at its own time points and sets no breakpoints for it, so a longer time step aliases the noise (a 100 ps table into 2 kOhm and 2 pF read 520 uV rms at a 1 ns step against 222 uV at 100 ps), and ``tran`` runs with the table's step as its largest.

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
     - 35 ns, photon at 10 ns, or from the photon 1.5 times as long as the noiseless pulse took to fall when that is longer
     - 200 ps
     - whole run
     - it does not fire, ``out`` does not fall, or it fires twice or before the photon
   * - ``tot``
     - ToT, code 0
     - 100
     - 35 ns, photon at 10 ns
     - 200 ps
     - whole run
     - it does not fire, or it fires twice or before the photon
   * - ``tail``
     - ToT, code 0
     - 100
     - to 150 ns after the noiseless fall
     - 1 ns
     - from 30 ns before the noiseless fall
     - it does not fire or ``out`` does not fall; further pulses are counted in ``extra_pulses_noise``

A single ToT set at code 0 would need the 200 ps step over the whole 400 ns run, about 2000 time points an event, against about 175 and 400 in the two sets. Two sets cost less than half as much, so the ToT-mode arrival times and the trailing edges come from separate events at the same codes. A mode whose noiseless event does not fire fails the bench with that reason, and its noisy set is not run. The seed is ``SIGNOFF_SEED``, or 1 when it is not set, and each set draws from its own stream of it.

The noise sources come from the noise bench's three calls: ``densities`` for each mode, ``insert``, which places each group's filesource inside the cell and its model (``noise_<group>``) at the top level, and ``tables`` for each set. Every figure in the tables below was measured before those calls were on this branch, with a stand-in that answered them with one white current into the anode port, at the density that gave 200 uV rms at the anode from 1 kHz to 10 GHz (its ``.ac`` impedance in each mode). The stand-in weighted its static offset by the anode impedance and referred it back through its value at 1 kHz. In ToT mode on the schematic at tt only about 54 uV rms of its 200 uV lay above one over the 35 ns run, and the rest reached the events as the offset.

Static offsets
--------------

A static offset acts through the circuit's DC response, while the noise it stands for, from 1 kHz up to one over the run, reaches the decision node through the response at those frequencies. For a source whose response falls well before the run's reach, an offset drawn from the source density alone is far too large. The noise bench fits each servo's group as a voltage in series with the servo's input, with a white density of about 1.4e-13 V^2/Hz in ToT mode (both servos) and in timing mode (replica servo), so that the servo's wideband output noise is reproduced through its slow loop. ``tables`` draws the offset from that density up to 1/35 ns, about 2 mV rms, and the servo passes it to the anode or the reference node one to one at DC, against the static trip of about 1.85 mV above rest and a few tens of uV of servo noise at those nodes. At commit 40a7c14, the first with the noise bench's sources, ``signoff sim signoff/channel.toml jitter --corner tt`` on the extracted small flavour failed with 33 of 100 ToT-mode events that started with ``out`` high or did not fire, and 12 of 100 trailing edges that started with ``out`` high. Among the first 90 ToT-mode events, out rose in some before the photon and in the rest up to 22 ns after it. The bench took 625 s (10 min 36 s in ``signoff sim``) with five sources in place of one. The offsets must be weighted by each group's response from its source to the node it is referred at, as the stand-in did, before the bench's figures mean anything.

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
   * - ``events_s``, ``run_s``
     - wall time of the event run and of the whole bench

The arrival times of each mode are saved as ``arrivals_<mode>.txt`` in the bench's folder. ``python3 -m sanfrontsizer.measure.histogram ARRIVALS PNG [TITLE]`` draws their histogram for the datasheet.

Acceptance study
----------------

The Monte Carlo jitter at ``out`` must agree with sigma_v over the slope at the decision node within 25%, with 200 events on the schematic at tt. The study ran as ``python3 doc/jitter_study.py FOLDER`` for the small flavour at commit 9bf598f and with ``--flavour large`` at commit f5a8f39, whose bench differs only in the length of the timing-mode events (seed 1, stand-in noise). It does not pass for either flavour.

.. list-table::
   :header-rows: 1

   * - figure (schematic, tt, 200 events a mode)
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
     - 239.5 ps
     - 371.3 ps
     - 199.5 ps
   * - sigma_v at the decision node
     -
     - 450 uV
     - 441 uV
     - 443 uV
   * - slope at the static trip level
     -
     - 7.13 mV/ns
     - 5.86 mV/ns
     - 6.43 mV/ns
   * - sigma_v over the slope
     -
     - 63.1 ps
     - 75.1 ps
     - 68.9 ps
   * - decision node's own crossings
     -
     - 64.2 ps
     - 78.9 ps
     - 69.9 ps
   * - ratio of ``out`` to sigma_v over the slope
     -
     - 3.80
     - 4.94
     - 2.90
   * - noiseless delay from the photon to ``out``
     -
     - 5.0 ns
     - 6.0 ns
     - 5.1 ns
   * - extra pulses on 200 trailing edges
     -
     - 0
     -
     - 0

The statistic holds at the node where it is taken: the decision node's own crossings agree with sigma_v over the slope within 6% in every case (5.1% at most, large flavour in timing mode). The comparator as built decides after that node, in the hysteretic gain stage that follows it, and ``out`` jitters 2.9 to 4.9 times more. In the small flavour a 1-photon event at code +1 does not switch ``out`` in timing mode at all. The comparator is rebuilt with the timing path's second part, and the study is repeated on it.

The small flavour's run took 676 s on one core for 200 ToT-mode events and 200 trailing edges, and the large flavour's 879 s with its 200 timing-mode events as well, on a machine shared with other work at a load of about 4 to 10 on 8 cores.

Extracted netlist
-----------------

``signoff sim signoff/channel.toml jitter --corner tt`` ran on the extracted small flavour at commit bbb5d54 and with ``--corner slow_hot`` at commit 380ef44. Both failed, as they must, because the noiseless event in timing mode does not fire. The large flavour ran at tt (``-D flavour=large -D top=channel_large``) at commit db0a7e1. Its timing mode fires 14.0 ns after the photon, and ``out`` then stays high until about 80 ns after the photon. A first run at bbb5d54, whose timing-mode events stopped 10 ns past the noiseless fall, failed because 3 of 100 noisy pulses had not fallen by then, so the events now run 1.5 times as long as the noiseless pulse takes to fall. At db0a7e1 every event fired and fell, the bench printed ``jitter_ps`` of 1170 ps, and sign-off reports the ``jitter`` and ``jitter_goal`` rows as missed.

.. list-table::
   :header-rows: 1

   * - figure (extracted, 100 events a mode)
     - small, tt, ToT
     - small, slow_hot, ToT
     - large, tt, ToT
     - large, tt, timing
   * - events fired
     - 100
     - 100
     - 100
     - 100
   * - jitter at ``out``
     - 443.4 ps
     - 500.3 ps
     - 311.4 ps
     - 1170.2 ps
   * - sigma_v at the decision node
     - 422 uV
     - 429 uV
     - 418 uV
     - 464 uV
   * - slope at the static trip level
     - 4.54 mV/ns
     - 4.01 mV/ns
     - 4.78 mV/ns
     - 3.74 mV/ns
   * - sigma_v over the slope
     - 93.0 ps
     - 107.2 ps
     - 87.4 ps
     - 123.9 ps
   * - decision node's own crossings
     - 89.5 ps
     - 106.8 ps
     - 89.1 ps
     - 121.3 ps
   * - noiseless delay to ``out``
     - 11.1 ns
     - 13.1 ns
     - 10.4 ns
     - 14.0 ns
   * - noiseless 1-photon ToT at code 0
     - 243.0 ns
     - 281.0 ns
     - 180.5 ns
     -
   * - extra pulses on 100 trailing edges
     - 0
     - 0
     - 0
     -

.. list-table::
   :header-rows: 1

   * - run (extracted, tt unless named)
     - sets
     - bench
     - ``signoff sim``
   * - small at 9bf598f
     - ToT, tail
     - 463 s
     - 7 min 51 s
   * - small at bbb5d54
     - ToT, tail
     - 405 s
     - 6 min 56 s
   * - small, slow_hot, at 380ef44
     - ToT, tail
     - 378 s
     - 6 min 28 s
   * - large at bbb5d54
     - timing (100 ns), ToT, tail
     - 722 s
     - 12 min 13 s
   * - large at db0a7e1
     - timing (129 ns), ToT, tail
     - 567 s
     - 9 min 38 s

Each run had one core, on a machine shared with other work at a load between about 1 and 10 on 8 cores, so the same work varied by about 15% (463 s and 405 s for the small flavour at tt). A 35 ns event costs about 1 s on one core and a 400 ns trailing edge about 2.7 s, so the trailing edges take about two thirds of a run. On the extracted cell a Newton iteration takes 1.4 to 1.8 ms and a time point about 2.7 iterations, while each event's operating point from the ToT-mode node set takes about 6 iterations. Started from the timing-mode node set, the ToT-mode operating points fell back to gmin and source stepping once a filesource was connected, at about 1000 iterations an event, which is why the node set is ToT mode's. With both modes firing, the bench as built does not fit the 8 minutes a corner of the CI budget.
