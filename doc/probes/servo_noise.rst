Servo noise
===========

Each servo is a PMOS pair with NMOS diode loads, whose two currents are mirrored onto the follower's gate, one by an NMOS and one through a PMOS mirror. The gate carries the compensation capacitor, so the loop is an integrator around the follower, and whatever current noise the output devices and the pair put on the gate reaches the anode (or the replica node) inside the loop's bandwidth. The first channel's servos had a 2 uA tail, a 1 to 1 output mirror of 4 um devices and 1 pF, a loop of about 2.5 MHz, and passed about 220 uV to the anode from 100 kHz up.

The probe replaces the servo subcircuit of the schematic netlist (both servos share it) and runs one deck per variant: the operating point in timing mode at threshold code +1, ``.noise`` at the anode and at the reference node with the servo's devices summed by instance path, and the anode's impedance at 1 MHz, highest of vbl 0.25, 0.30 and 0.40 V. The figures are integrated from 100 kHz to 10 GHz, and from 1 kHz in the fifth column, which the jitter bench adds as a static offset per event.

Variants
--------

``python3 doc/probes/servo_noise.py built quiet_tail plan plan_long plan_4pf mirror_4``, ``python3 doc/probes/servo_noise.py plan_long long_pair long_pair_4pf wide_pair --corner tt slow_hot fast_cold`` and ``python3 doc/probes/servo_noise.py even_10 even_10_4pf even_10_1p8 sized`` after ``make build-all`` at commit 3bd0802 (the first channel's servo as ``built``), small flavour, tt. The tail is mirrored from the 2 uA diode of the bias block. The output mirror divides by whole fingers of 0.64 um in these variants.

.. list-table::
   :header-rows: 1

   * - variant
     - tail
     - output mirror
     - gate capacitor
     - output devices L
     - servo at anode
     - servo at reference
     - at anode from 1 kHz
     - anode impedance
   * - built
     - 2 uA
     - 1 to 1
     - 1 pF
     - 4 um
     - 219.5 uV
     - 177.2 uV
     - 229.4 uV
     - 1.42 kOhm
   * - quiet_tail
     - 0.25 uA
     - 1 to 1
     - 2 pF
     - 4 um
     - 110.1 uV
     -
     - 144.1 uV
     - 2.42 kOhm
   * - plan
     - 0.25 uA
     - 10 to 1
     - 2 pF
     - 4 um
     - 32.7 uV
     - 32.2 uV
     - 121.1 uV
     - 2.37 kOhm
   * - even_10
     - 0.25 uA
     - 10 to 1, 8 um diodes
     - 2 pF
     - 8 um
     - 32.1 uV
     - 31.7 uV
     - 109.1 uV
     - 2.38 kOhm
   * - even_10_4pf
     - 0.25 uA
     - 10 to 1, 8 um diodes
     - 4 pF
     - 8 um
     - 16.2 uV
     - 15.8 uV
     - 80.3 uV
     - 2.33 kOhm
   * - even_10_1p8
     - 0.25 uA
     - 10 to 1, 8 um diodes
     - 1.8 pF
     - 8 um
     - 35.6 uV
     - 35.2 uV
     - 114.3 uV
     - 2.39 kOhm

Cutting the tail alone halves the noise. The 10 to 1 output mirror brings the loop to a few tens of kHz, so most of what is left falls below 100 kHz. A wider or longer input pair changed the figures by under 1 uV (``long_pair``, ``wide_pair``). The part below 100 kHz tracks the gate capacitance (thermal noise of the output devices over the loop, kT/C in kind), so it is not removed by a slower loop.

Mirror fingers
--------------

The mirror divides by 10 only when its diode is built of fingers of the output device's own width. A single 6.4 um diode against a 0.64 um output device carries more current per micron than the output, and divides by about 13. The variants below have the sized pair and tail and 1.8 pF, with diodes of ten 0.64 um fingers and 0.64 um output devices of the length given, and 0.84 um by 8 um PMOS sources. They ran as ``python3 doc/probes/servo_noise.py built sized sized_6 sized_4 --corner tt slow_hot fast_cold`` at commit 1d5ab37 with the netlist of commit 3f9830a, whose ``built`` servo has one-finger 6.4 um diodes 8 um long. The mirror currents are the largest of the four diodes and of the four output devices, against 125 nA and 12.5 nA sized.

.. list-table::
   :header-rows: 1

   * - variant
     - mirror length
     - corner
     - servo at anode
     - at anode from 1 kHz
     - anode impedance
     - mirror diode
     - mirror output
   * - one-finger diode (3f9830a)
     - 8 um
     - tt
     - 26.3 uV
     - 104.9 uV
     - 2.38 kOhm
     - 120.7 nA
     - 9.04 nA
   * - one-finger diode (3f9830a)
     - 8 um
     - slow_hot
     - 22.7 uV
     - 108.6 uV
     - 3.12 kOhm
     - 106.7 nA
     - 6.75 nA
   * - ``sized``
     - 8 um
     - tt
     - 31.5 uV
     - 107.0 uV
     - 2.39 kOhm
     - 120.7 nA
     - 12.21 nA
   * - ``sized_6``
     - 6 um
     - tt
     - 31.5 uV
     - 110.2 uV
     - 2.38 kOhm
     - 120.9 nA
     - 12.31 nA
   * - ``sized_6``
     - 6 um
     - slow_hot
     - 28.2 uV
     - 115.0 uV
     - 3.12 kOhm
     - 106.9 nA
     - 9.79 nA
   * - ``sized_6``
     - 6 um
     - fast_cold
     - 34.7 uV
     - 105.7 uV
     - 1.95 kOhm
     - 137.7 nA
     - 16.14 nA
   * - ``sized_4``
     - 4 um
     - tt
     - 31.7 uV
     - 117.2 uV
     - 2.38 kOhm
     - 121.3 nA
     - 12.52 nA

With the right ratio the loop is a third faster and the servo puts about 5 uV more on its node. Ten fingers of 8 um make each diode about 84 um long, which widened the servo column from 65.6 to 83.8 um in the floorplanner and the drawn strips by 18.3 um, to 483.0 um (small) and 506.0 um (large), in ``make build-all`` of commit 1d5ab37 with ``servo_mirror_length`` at 8 um. The channel uses 6 um, at which the diodes fit the width that the two gate capacitors set and the strips keep their length. The low-frequency part rises by 3 uV against 8 um, and by 10 uV at 4 um.

As built
--------

``python3 doc/probes/servo_noise.py --flavour small built --corner tt slow_hot fast_cold`` and the same with ``--flavour large``, after ``make build-all`` at commit 1d5ab37: tail 0.25 uA, one finger of the 2 uA bias diode's eight, pair at gm/ID 20, mirror diodes of ten 0.64 um fingers and output devices of one, all 6 um long, PMOS sources 0.84 um by 8 um, 1.8 pF. The two flavours agree within 0.2 uV, and the small one is given.

.. list-table::
   :header-rows: 1

   * - corner
     - servo at anode
     - servo at reference
     - at anode from 1 kHz
     - anode impedance
     - gate
     - mirror output
   * - tt
     - 31.5 uV
     - 31.1 uV
     - 110.2 uV
     - 2.38 kOhm
     - 0.848 V
     - 12.31 nA
   * - slow_hot
     - 28.2 uV
     - 27.9 uV
     - 115.0 uV
     - 3.12 kOhm
     - 0.837 V
     - 9.79 nA
   * - fast_cold
     - 34.7 uV
     - 34.4 uV
     - 105.7 uV
     - 1.95 kOhm
     - 0.868 V
     - 16.14 nA

The anode rests within 0.8 mV of vbl at every corner. The anode's impedance at 1 MHz is the follower's own, 3.12 kOhm at slow_hot against the 3.38 kOhm of the first channel, because the servo's loop gain is gone at that frequency.

The blanking timer charges from the servo's bias diode. A first build fed the servos from a 0.5 uA diode, and the timer's steps then pulled that diode's gate, so the one-shot ran about 30 % long and a second photon 0.3 us after the first was still blanked (schematic ``twophoton`` bench, small flavour, tt: shift -29.8 % against -0.3 % with the first channel's servo). The diode is back at 2 uA, in eight fingers of 0.68 um, and the tails and the timer take whole fingers of it.

In the sign-off runs at commit 1d5ab37 (extracted, both flavours, every corner) the ``toggle`` bench gave no false pulse after the 40 us settling time, the last pulse coming at most 6.2 us after a change. The output devices carry 12.3 nA at tt, so the gate slews at about 7 mV/us, and the anode's recovery after a ToT pulse is the follower's, not the servo's.
