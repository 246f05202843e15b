Readout channel
===============

The channel holds the SiPM anode at the baseline ``vbl`` and fires a fast comparator when the anode rises above a threshold set against a replica of that baseline. This release contains the input stage, the comparator, the bias distribution and the reference node. The ToT DAC, the threshold DAC and the calibration injector are not built yet, and the ports they need are not present.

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
     - channel enable; low turns the comparator's tail off and holds ``out`` low
   * - ``en_tot``
     - input
     - selects the ToT sink (I0) instead of the 10 uA timing bias, in the anode and in the replica
   * - ``vbl``
     - analog input
     - baseline, 0.25 V to 0.40 V
   * - ``ibias``
     - analog input
     - 10 uA master bias, sunk by the channel
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and 0 V, rails along the top and bottom edges

Circuit
-------

A symmetric OTA servo drives an NMOS follower whose source is the anode, so the anode rests at ``vbl``. A sink under the anode draws the timing bias in timing mode and I0 in ToT mode. An identical servo and a follower of half the width, with half the sink current in each mode, make the replica node, so that the servo's finite gain moves the anode and the replica alike. The replica reaches the comparator's negative input through the threshold resistor, with 2 pF of MIM on that input. The comparator is a PMOS pair of four units a side in a common-centroid pattern, with diode loads and cross-coupled loads in parallel, a gain stage whose cross pair sets about half a millivolt of input hysteresis, an output stage and a NOR gate with the enable. The sizer sizes every transistor from the project's gm/ID tables and prints the table with ``python3 -m sanfrontsizer size flavours/small.yaml``.

Results
-------

From ``signoff run signoff/channel.toml -v`` (small) and ``signoff run signoff/channel.toml -v -D flavour=large -D top=channel_large`` (large), at commit 8135029, on the extracted layout at tt, slow_hot and fast_cold. Each value is the worst corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - small
     - large
   * - supply current
     - at most 400 uA
     - 323.9 uA (fast_cold)
     - 323.9 uA (fast_cold)
   * - falling trip at code +1 above rest
     - at least 0.5 mV (own row)
     - 0.86 mV (slow_hot)
     - 1.06 mV (slow_hot)
   * - headroom above VDSAT, vbl 0.25 to 0.40 V
     - at least 50 mV (own row)
     - 54.6 mV (slow_hot)
     - 54.6 mV (slow_hot)
   * - height
     - at most 58.4 um
     - 52.19 um
     - 52.19 um
   * - length
     - at most 300 um (goal)
     - 252.7 um
     - 262.9 um

DRC is clean in both of the kit's decks and LVS matches all 79 devices and 8 ports in both flavours. The two planted layout faults (output strapped to vss, and the input pair's guard ring left out) are caught by LVS and by ``make ring-check``.
