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

A symmetric OTA servo drives an NMOS follower (20 uA) whose source, the node ``fs``, carries a sink of the same current and rests at ``vbl``. In timing mode a 16 um low-threshold switch joins ``fs`` to the anode. It carries no DC current. In ToT mode that switch is open and two switches join ``fs`` to the anode instead: the hold switch (0.42 um by 1 um), closed whenever the ToT sink is off, and the restore switch (1.5 um), closed while ``out`` is blanked after each pulse. The servo senses ``fs`` in both modes, so it sees nothing of a pulse, and the follower's gate stays where it was when the mode changes.

The ToT sink is a 5-bit offset DAC of unit NMOS mirrors (L = 2 um) on the node ``md``. I0 is (Q1 - C_slow Vth) / 180 ns at threshold code +2, and the step is I0 over a whole number of units, so that code 31 gives a 1-photon ToT of about 11 ns with the comparator's delay. While ``out`` is high the DAC's current is steered into the anode, break before make, and otherwise into a small dump follower whose gate is the clamp's own, so that ``md`` stays near the anode's rest and brings little charge when it steers back. The steering switch has the gate area of the hold and restore switches, which close as it opens, so that their charges cancel. A one-shot of about 100 ns after each pulse blanks ``out`` while the restore switch drains what is left above rest.

An identical servo and a follower of a quarter of the width, at the same current density, make the replica node. The replica reaches the comparator's negative input through the threshold resistor (``res_xhigh_po``), into which the threshold DAC sources (positive codes) or sinks (negative codes) about 50 nA an LSB, with 2 pF of MIM on the reference node. The comparator is a PMOS pair of four units a side in a common-centroid pattern, with diode loads and cross-coupled loads in parallel, a gain stage, an output stage and a NOR gate with the enable and the blanking.

The sizer sizes every transistor from the project's gm/ID tables, trims the DAC reference, the threshold units and the threshold resistor against an operating point at tt, and prints the table with ``python3 -m sanfrontsizer size flavours/small.yaml``. The sizing record ``build/netlist/channel_<flavour>.json`` holds each device's size, current and role, which the benches and checks read.

Results
-------

RESULTS

DRC is clean in the kit's decks and LVS matches every device and the 19 ports in both flavours. Antenna rules are not run by the sign-off. The planted faults are listed in ``signoff/channel.toml``.

Static hysteresis
-----------------

The hysteresis bench forces the anode through DC sweeps, so the comparator's delay adds nothing. As built, the comparator's static hysteresis is below the sweep's resolution of 0.05 mV (``hysteresis_mv`` prints 0 on the extracted small flavour at tt). The 0.45 mV (schematic) and 1.15 to 1.39 mV (extracted) that the first channel's bench printed with a 10 mV/us ramp were the comparator's delay times the ramp.

Settling
--------

After start-up, and after ``en_tot`` or ``en`` changes, the channel needs 40 us before it is free of false pulses. The ``toggle`` bench holds this at every corner.
