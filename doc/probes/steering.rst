Steering switch width
=====================

When ``out`` falls in ToT mode, the steering switch XSA opens and the hold and restore switches close, so the charge of their channels and overlaps partly cancels at the anode. The probe runs the ``kick`` bench on each flavour's schematic netlist at tt with XSA redrawn at several widths, everything else as built. The kick bench holds the anode at its rest through 1 ohm and counts the charge that leaves the anode pin around the instant the sink lets go.

The figures come from ``python3 doc/probes/steering.py 3.0 3.37 3.7`` after ``make build-all`` at commit 75be929 (hold switch 0.42 um by 1 um, restore switch 1.5 um, dump follower with its keeper) and from ``python3 doc/probes/steering.py 1.92 4.30`` at commit fadc881, whose netlist is the same. The rows at 2.5, 3.18 and 3.5 um come from ``python3 doc/probes/steering.py 2.5 3.0 3.18 3.5`` at commit e84728e, whose circuit differs only in XSA.

.. list-table::
   :header-rows: 1

   * - XSA width
     - small
     - large
   * - 1.92 um
     - +0.991 fC
     - +0.879 fC
   * - 2.50 um
     - +0.567 fC
     - +0.525 fC
   * - 3.00 um
     - +0.228 fC
     - +0.253 fC
   * - 3.18 um
     - +0.080 fC
     - +0.134 fC
   * - 3.37 um
     - -0.042 fC
     - +0.037 fC
   * - 3.50 um
     - -0.152 fC
     - -0.050 fC
   * - 3.70 um
     - -0.280 fC
     - -0.152 fC
   * - 4.30 um
     - -0.702 fC
     - -0.491 fC

The kick falls by 0.6 to 0.7 fC for each micron of XSA. It crosses zero near 3.3 um (small) and 3.4 um (large), where XSA has the restore switch's width plus two thirds of the hold switch's gate area in 0.15 um units. The sizer draws that width (3.37 um). With the hold switch 0.15 um long, the first channel drew XSA at the sum of the two widths (1.92 um), which now leaves about +0.9 fC.

After extraction the kick does not follow this balance. At the drawn width the sign-off run at fadc881 gives -0.49 to -1.08 fC (small) and -0.86 to +0.40 fC (large) over the three corners, so the wiring and junction capacitances of the switches, which the schematic leaves out, dominate, and the sign changes between corners. The row stays open on ``signoff/pending``.
