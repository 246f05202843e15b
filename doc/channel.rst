Readout channel
===============

The channel holds the SiPM anode at the baseline ``vbl`` and fires a fast comparator when the anode rises above a threshold set against a replica of that baseline. In timing mode ``out`` marks the photon's arrival. In ToT mode a current sink discharges the anode while ``out`` is high, so the width of ``out`` counts the photons. The calibration injector is not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``anode``
     - analog
     - SiPM output line, on met4 at the left edge
   * - ``out``
     - output
     - comparator output, on met4 at the right edge
   * - ``en``
     - input
     - channel enable; low turns the comparator's tail and the DAC reference off and holds ``out`` low
   * - ``en_tot``
     - input
     - ToT mode when high, timing mode when low
   * - ``tot0`` to ``tot4``
     - input
     - ToT DAC code, I = I0 + code times the ToT step
   * - ``thr0`` to ``thr5``
     - input
     - threshold code in sign and magnitude, ``thr5`` high for a negative threshold, one LSB a third of the 1-photon step
   * - ``vbl``
     - analog input
     - baseline, 0.25 V to 0.40 V; it drives gates only
   * - ``ibias``
     - analog input
     - 10 uA master bias, sunk by the channel
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and 0 V, rails along the top and bottom edges

Circuit
-------

A symmetric OTA servo drives an NMOS follower (20 uA) whose source, the node ``fs``, carries a sink of the same current and rests at ``vbl``. The servo is slow on purpose: a 0.25 uA tail, its two branch currents mirrored 10 to 1 onto the follower's gate, and 1.8 pF of MIM on that gate give a loop of a few tens of kHz, so that the servo puts 28 to 35 uV rms on the anode from 100 kHz up (schematic, ``doc/probes/servo_noise.rst``). Each mirror diode is ten fingers of its 0.64 um output device, all 6 um long, so that the ratio holds where the kit's narrow-width behaviour would move it. At 1 MHz the anode sees the follower alone. In timing mode a 16 um low-threshold switch joins ``fs`` to the anode. It carries no DC current. In ToT mode that switch is open and two switches join ``fs`` to the anode instead: the hold switch (0.42 um by 1 um), closed whenever the ToT sink is off, and the restore switch (1.5 um), closed while ``out`` is blanked after each pulse. The servo senses ``fs`` in both modes, so it sees nothing of a pulse, and the follower's gate stays where it was when the mode changes.

The ToT sink is a 5-bit offset DAC of unit NMOS mirrors (L = 2 um) on the node ``md``. I0 is (Q1 - C_slow Vth) / 180 ns at threshold code +2, and the step is I0 over a whole number of units, so that code 31 gives a 1-photon ToT of 11 ns by the sizer's model with a 5 ns decision delay. While ``out`` is high the DAC's current is steered into the anode, break before make, and otherwise into a small dump follower whose gate is the clamp's own, so that ``md`` stays near the anode's rest and brings little charge when it steers back. A keeper of I0 on the dump follower stops its source from floating up while the sink is on the anode. The steering switch is as wide as the restore switch plus two thirds of the hold switch's gate area, so that its charge and theirs, as they close when it opens, cancel at the anode (``doc/probes/steering.rst``). A one-shot of about 100 ns after each pulse blanks ``out`` while the restore switch drains what is left above rest.

An identical servo and a follower of a quarter of the width, at the same current density, make the replica node. The replica reaches the comparator's negative input through the threshold resistor (``res_xhigh_po``), into which the threshold DAC sources (positive codes) or sinks (negative codes) about 50 nA an LSB, with 2 pF of MIM on the reference node. The comparator is a PMOS pair of four units a side in a common-centroid pattern, with diode loads and cross-coupled loads in parallel, a gain stage, an output stage and a NOR gate with the enable and the blanking.

The sizer sizes every transistor from the project's gm/ID tables, trims the DAC reference, the threshold units and the threshold resistor against an operating point at tt, and prints the table with ``python3 -m sanfrontsizer size flavours/small.yaml``. The sizing record ``build/netlist/channel_<flavour>.json`` holds each device's size, current and role, which the benches and checks read.

Results
-------

From ``signoff run signoff/channel.toml -D flavour=small -D top=channel_small`` and the same with ``large``, at commit 1d5ab37, on the extracted layout (wiring capacitance, Magic's fingers merged into parallel groups) at tt, slow_hot and fast_cold. Each value is the worst corner, or the range over the corners. Rows marked open are on ``signoff/pending`` with their reasons.

The results are for a channel without mismatch, and the benches set threshold codes +1 and +2 against that channel's rest. In a chip each channel's threshold code is set against that channel's own comparator offset, most of which is the replica servo against the anode servo: the specification's ``offset`` row takes the untrimmed offset as something the threshold DAC cancels. An offset that lowers the trip by more than the margin by which the falling trip at code +1 sits above the anode's rest (at least 1.75 mV in the small flavour and 1.65 mV in the large one, from the results below) puts that trip under the rest, so that at that code ``out`` stays high in timing mode and fires again and again in ToT mode. The offset is not measured yet, as the offset bench comes with the calibration injector.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - small
     - large
   * - supply current
     - at most 400 uA
     - 362.9 uA (fast_cold)
     - 368.5 uA (fast_cold)
   * - 1-photon ToT at code 0
     - 127 to 254 ns
     - 142.5 to 199.0 ns
     - 154.5 to 168.0 ns
   * - 1-photon ToT at code 31
     - at most 16 ns
     - 11.4 to 17.6 ns (open)
     - 16.4 to 23.2 ns (open)
   * - ToT nonlinearity at code 0
     - at most 3 %
     - 2.49 % (fast_cold)
     - 0.93 % (fast_cold)
   * - ToT nonlinearity at code 31
     - at most 3 % (goal)
     - 1.52 % (fast_cold)
     - 2.33 % (fast_cold)
   * - extra pulses over every fired count, codes 0 and 31
     - 0 (own row)
     - 0
     - 0
   * - second photon's ToT shift, 0.3 to 2 us later
     - at most 10 % (own row)
     - one pulse at 0.3 us at tt and slow_hot (open)
     - 36.1 % (slow_hot, open)
   * - charge kicked into the anode as ``out`` falls
     - within 0.1 fC (own row)
     - -1.22 to -0.43 fC (open)
     - -0.65 to +0.41 fC (open)
   * - false pulses later than 40 us after a start-up from a discharged supply or a mode change
     - 0 (own row)
     - 0
     - 0
   * - smallest and largest threshold step over the 1-photon step
     - 0.2 to 0.5
     - 0.290 to 0.457
     - 0.254 to 0.451
   * - 1-photon step over the sized 5 mV
     - 0.9 to 1.1 (own row)
     - 0.970 to 1.054
     - 0.967 to 1.150 (fast_cold open)
   * - static falling trip at code +1 above rest
     - at least 0.5 mV (own row)
     - 1.75 mV
     - 1.65 mV (fast_cold)
   * - ``out`` at rest, code +1
     - at most 0.1 V (own row)
     - 1.1 uV
     - 1.1 uV
   * - headroom above VDSAT, vbl 0.25 to 0.40 V
     - at least 50 mV (own row)
     - 52.3 mV (slow_hot)
     - 52.7 mV (slow_hot)
   * - servo noise at its node, 100 kHz to 10 GHz
     - at most 50 uV (own row)
     - 25.5 to 30.5 uV
     - 25.4 to 30.4 uV
   * - anode impedance at 1 MHz, timing mode
     - at most 3.38 kOhm (own row)
     - 3.15 kOhm (slow_hot)
     - 3.14 kOhm (slow_hot)
   * - 1-photon jitter
     - at most 50 ps
     - not in the sign-off (open, see Jitter)
     - not in the sign-off (open, see Jitter)
   * - height
     - at most 58.4 um
     - 57.54 um
     - 57.54 um
   * - length
     - at most 300 um (goal)
     - 464.7 um (open)
     - 487.8 um (open)

The comparator's fall delay at the slow slope of a ToT pulse is 12 to 17 ns on the schematic at tt, which is most of the 16 ns that code 31 allows. The kick bench prints the steering delay, from ``out`` falling to the sink letting go, beside the kick. The ToT, two-photon, kick, toggle, step and threshold benches run at vbl 0.30 V only.

DRC is clean in the kit's decks and LVS matches every device and the 19 ports in both flavours. The sign-off does not run antenna rules. The five planted faults of ``signoff/channel.toml`` are caught on the small flavour; on the large one ``c_in_tenth`` cannot be judged while the step row misses at fast_cold without it.

Noise
-----

The ``noise`` bench runs ``.noise`` of the channel at rest at threshold code +1 in both modes, from 100 kHz to 10 GHz, and sums the devices' spectra by origin. The anode group holds the follower, the sinks, the switches, the bias and the SiPM's resistors, and the reference group the replica follower and sink, the threshold resistor and the threshold DAC. The kit's poly resistors are silent in ``.noise``, so the bench replaces the threshold resistor by a linear resistor of the value that the kit's model has at that operating point (31.9 kOhm at tt). The first-stage output is the comparator's differential pair of drains, which is also its last linear node today.

Extracted small flavour at tt, timing mode, rms in uV, from the ``noise`` bench of the sign-off run at commit 1d5ab37 (``signoff run signoff/channel.toml -D flavour=small -D top=channel_small``):

.. list-table::
   :header-rows: 1

   * - group
     - at the anode
     - at the reference node
     - at the first-stage output
   * - anode
     - 67.3
     - 13.3
     - 121.0
   * - reference
     - 1.1
     - 46.8
     - 104.6
   * - anode servo
     - 28.1
     - 0.6
     - 62.1
   * - replica servo
     - 0.7
     - 28.2
     - 62.7
   * - comparator
     - 3.7
     - 3.5
     - 309.4
   * - total
     - 73.0
     - 56.4
     - 359.3

The reference group's 46.8 uV is the 2 pF node's kT/C (45.5 uV). Each servo's share at its own node, the ``servo_noise`` row, is the larger of both modes (same run, and the same with ``large``):

.. list-table::
   :header-rows: 1

   * - flavour
     - tt
     - slow_hot
     - fast_cold
   * - small
     - 28.2 uV
     - 25.5 uV
     - 30.5 uV
   * - large
     - 28.2 uV
     - 25.4 uV
     - 30.4 uV

The comparator's own noise is most of what reaches its first-stage output.

Jitter
------

The ``jitter`` bench fires one photon 100 times at threshold code +1 in timing mode and in ToT mode, each event from its operating point with the noise sources of the ``noise`` bench, and times ``out`` at half supply. It also runs 100 code-0 trailing edges with noise and counts extra pulses on them. The bench and its acceptance are described in ``doc/jitter_study.rst``. It is not part of the sign-off yet, because with the comparator as built it takes 4 to 9 minutes a corner on one core, 41 minutes for all six runs, and it runs as ``python3 -m sanfrontsizer.measure.jitter CORNER NETLIST FOLDER`` or ``make jitter``.

Extracted cells, 100 events a set, seed 1, from ``python3 -m sanfrontsizer.measure.jitter CORNER build/extracted/channel_FLAVOUR.merged.spice FOLDER`` at commit 1d5ab37:

.. list-table::
   :header-rows: 1

   * - figure
     - small tt
     - small slow_hot
     - small fast_cold
     - large tt
     - large slow_hot
     - large fast_cold
   * - jitter at ``out``, timing mode
     - does not fire
     - does not fire
     - does not fire
     - 1015 ps
     - 1174 ps
     - 860 ps
   * - jitter at ``out``, ToT mode
     - 421 ps
     - 499 ps
     - 344 ps
     - 290 ps
     - 365 ps
     - 223 ps
   * - sigma_v over slope at the decision node, ToT mode
     - 95 ps
     - 113 ps
     - 72 ps
     - 86 ps
     - 127 ps
     - 66 ps
   * - noiseless delay from the photon to ``out``, ToT mode
     - 11.1 ns
     - 13.1 ns
     - 9.5 ns
     - 10.4 ns
     - 12.7 ns
     - 8.5 ns
   * - static offset at the comparator's input, ToT set
     - 174 uV
     - 181 uV
     - 165 uV
     - 171 uV
     - 178 uV
     - 163 uV
   * - extra pulses on 100 noisy code-0 trailing edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bench time on one core
     - 291 s
     - 256 s
     - 312 s
     - 519 s
     - 525 s
     - 531 s

In the small flavour a 1-photon event at code +1 does not switch ``out`` in timing mode at any corner, so the bench fails and the timing-mode set is not run. Sigma_v over the slope at the decision node (the first stage's drains) is three to five times smaller than the jitter at ``out`` in ToT mode, and six to nine times in the large flavour's timing mode, because the comparator decides in the hysteretic gain stage after that node. Both belong to the comparator, which is rebuilt with the timing path's second part.

.. figure:: jitter_small_tt.png

   Arrival times at ``out`` about their mean, small flavour, extracted, tt, ToT mode, 100 events (the run above, drawn by ``python3 -m sanfrontsizer.measure.histogram``; ``make jitter`` redraws it).

.. figure:: jitter_large_tt.png

   The same for the large flavour.

Static hysteresis
-----------------

The hysteresis bench forces the anode through DC sweeps, so the comparator's delay adds nothing. As built, the comparator's static hysteresis is below the sweep's resolution of 0.1 mV (``hysteresis_mv`` prints 0 to 0.0002 mV for both flavours at every corner in the sign-off runs at 1d5ab37). The 0.45 mV (schematic) and 1.15 to 1.39 mV (extracted) that the first channel's bench printed with a 10 mV/us ramp were the comparator's delay times the ramp.

Settling
--------

After a start-up from a discharged supply, and after ``en_tot`` or ``en`` changes, the channel is free of false pulses 40 us later. The start-up is the one the ``toggle`` bench runs: the supply ramps from 0 V in 10 us from an operating point solved with it at 0 V, so the servos' gates and every node fed from the supply start discharged, while ``vbl`` and ``ibias`` are present throughout. The bench holds the 40 us at every corner. In the sign-off runs at commit 1d5ab37 the last pulse of ``out`` after a change came at most 5.9 us after it in the small flavour (fast_cold) and 6.2 us in the large one (slow_hot).

The 40 us does not hold after an interruption of the supply. The servos' 1.8 pF gates keep part of their charge through a short interruption, and false pulses can go on well past 40 us after the supply returns. No bench of the project interrupts the supply, so the datasheet states no settling time for that case.

The end of the false pulses is not the time from which events are measured. After the start-up the anode rises to its rest only as fast as the servo slews the follower's gate with a few tens of nA. In the ``toggle`` waveforms of the sign-off runs at commit 1d5ab37 (the anode column of the bench's ``toggle.txt``, both flavours, every corner), the anode is at 6.0 to 17.7 mV 40 us after the ramp starts, against a rest of 299.2 to 299.4 mV (its value at 199.9 us), and when the bench lowers ``en_tot`` at 100 us it is still 0.6 mV (fast_cold) to 14.4 mV (slow_hot) below that rest. From 40 to 60 us at tt it climbs at about 7 mV/us, close to the 6.8 mV/us at which the servo's output devices, 12.3 nA each at rest, would slew the 1.8 pF gate. Until the anode is at its rest the channel is not at the operating point of the results, and an event in that time can be lost or mismeasured. No bench of the project fires an event before the anode has settled.
