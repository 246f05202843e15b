ToT-mode clamp probe
====================

The probe compares the input stage as built at 895883a with the two arrangements that the plan allows for the clamp in ToT mode, and with a third that grew out of the first. It reuses the bias, servo and comparator of the channel built at 895883a (``doc/probes/tot_clamp/channel_<flavour>_895883a.spice``), puts the threshold at code +2 with an ideal current into the reference node and an equal one out of the replica, and fires the flavour's SiPM equivalent circuit (1 kOhm avalanche, 20 uA latch, cathode 1.5 V above ``vbl``). The decks are in ``doc/probes/tot_clamp/<flavour>/`` and share ``library_<flavour>.spice``. Every figure below comes from ``python3 doc/probes/tot_clamp.py --flavour small`` and ``--flavour large`` at tt, committed at 594031f.

Arrangements
------------

.. list-table::
   :header-rows: 1

   * - name
     - circuit
   * - today
     - the stage as built: one follower on the anode, sinks switched by ``en_tot``, ToT sink at I0 from the mirror
   * - keeper
     - the plan's first arrangement: follower stays on the anode, a keeper of about I0/5 always on, the ToT sink steered onto the anode by ``out``, the servo's sensing input moved from the anode to the replica while ``out`` is high
   * - isolated
     - the plan's second arrangement in a simpler form: a second follower with its own sink on a node ``fs`` that the servo senses in ToT mode, joined to the anode by a switch that opens while ``out`` is high, so its current never reaches the anode during a pulse and no node floats; the ToT sink is steered between the anode and the supply
   * - shared
     - as isolated, but with one follower and one sink on ``fs`` in both modes; a static switch joins ``fs`` to the anode in timing mode, and ``out`` is blanked for about 100 ns after it falls in ToT mode

Results
-------

ToT code 0 is the ToT sink's I0 (about 0.1 uA small, 0.7 uA large), the fast code a sink of about eight (small) and five (large) times that. A pulse count above one is a re-fire.

.. list-table::
   :header-rows: 1

   * - case
     - small
     - large
   * - today, 1 photon: ToT, pulses, undershoot after
     - 436 ns, 1, 5.3 mV
     - 356 ns, 2, 10.4 mV
   * - today, 10 photons: pulses, undershoot
     - 3, 38.5 mV
     - 3, 75.5 mV
   * - keeper, 1 photon: ToT, pulses
     - 187 ns, 1
     - 184 ns, 2
   * - keeper, pulses over every fired count
     - 1 each
     - 2 each
   * - keeper, undershoot after 10 photons
     - 1.9 mV
     - 2.6 mV (8 photons)
   * - keeper, second photon 0.3 us after the first: its ToT
     - 319 ns against 187 ns
     - re-fired
   * - isolated (4 uA, 0.42 um switch), 1 photon: ToT, pulses, undershoot
     - 185 ns, 1, 0.18 mV
     - 194 ns, 1, 0.06 mV
   * - isolated, pulses over every fired count, nonlinearity over 1 to 50 (17) photons
     - 1 each, 2.18 %
     - 1 each, 0.39 %
   * - isolated, second photon at 0.3, 1 and 2 us: ToT against the first
     - 242, 186, 185 ns against 184 ns
     - 237, 194, 195 ns against 195 ns
   * - isolated, fast code, 1 photon: ToT, pulses
     - 13.8 ns, 1
     - 9.6 ns, 3
   * - isolated, timing mode, 1 photon: pulses
     - 0
     - 1
   * - shared (10 uA, 2 um switches), 1 photon: pulses
     - 0
     - 1
   * - shared, 20 uA follower and 2 um switches, fast code, 1 to 5 photons: pulses
     - 1 photon: 0; 2 to 5: 1 each
     - 1 each
   * - shared, 20 uA, 2 um, second photon at 0.3 us: ToT against the first
     - no first pulse
     - 192.5 ns against 180.5 ns

Reading
-------

The first channel's faults are reproduced: the follower keeps sourcing during the pulse (436 ns against a window of 127 to 254 ns), the servo winds up (5 to 75 mV of undershoot) and ``out`` fires again.

The keeper arrangement meets the window, but moving the servo's input leaves it to integrate the replica's offset from the anode's, which shows as 1 to 3 mV of undershoot and, in the large flavour, a second pulse at every fired count. The keeper also stays on the anode through the pulse, so the follower's part of it changes with the pulse height and bends the curve more than the isolated follower does.

The isolated follower meets every case at code 0 in both flavours: one pulse, an undershoot under 0.2 mV, and 2.18 % (small) and 0.39 % (large) of span over the fired counts. Its weakness is the restore after the pulse. The charge the threshold leaves on the slow capacitance drains through about 27 kOhm of switch and follower, so a second photon 0.3 us after the first reads 31 % long, and in the large flavour the fired cell's recharge, which lasts about 60 ns, lifts the anode back over the threshold after a 10 ns pulse at the fast code.

A lower impedance after the pulse cures both, but a lower impedance before the comparator fires lets one photon's step decay before the comparator as built decides (shared, 10 uA, 2 um: no pulse for one photon in the small flavour). The built stage therefore keeps one follower and sink of 20 uA on ``fs`` for both modes (the same current density, so the follower's gate does not move between modes), a 0.42 um hold switch that joins ``fs`` to the anode in ToT mode while ``out`` is low, and a 1.5 um restore switch in parallel that closes only while ``out`` is blanked, for about 100 ns after each pulse. The steering switch of the ToT sink is as wide as the two together, so that the charge it gives back when it opens is taken up by the two that close. Its figures over corners are those of the channel's benches in the datasheet.
