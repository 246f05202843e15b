CI budget
=========

``.ci/run`` was timed on a clean clone with an empty HOME, limited to two cores (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), at commit 706fffc. The packages were already installed on the machine, so the install step shows only the editable install and the tool check. On a new machine pip also downloads the packages of ``pyproject.toml``. The run took 37 min 37 s and ended with both sign-offs open (every failing item on ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - step
     - time on 2 cores
     - what runs
   * - install
     - 13 s
     - pip install of the package, tool check
   * - ``make test``
     - 384 s
     - 448 tests, with the gm/ID tables built from an empty cache
   * - build from source
     - 61 s
     - both flavours: Magic line extraction, sizing, calibration, netlists, benches and layouts, then ``make extract``
   * - sign-off, small
     - 921 s
     - DRC, LVS, extraction, ten benches and one command at three corners, five planted faults
   * - sign-off, large
     - 878 s
     - as for small

Every bench deck sets ``num_threads=1`` for ngspice. Without it ngspice evaluated the devices on several threads, which slowed the sign-off on a loaded machine and let an operating point land on a different root from one run to the next (the power bench printed 422 uA at tt in sign-off, and 355.7 uA when the same deck ran again). The threshold bench reads its 63 levels from a staircase in time (about 35 s a corner), because a DC sweep or a string of operating points on the extracted cell can converge to a false root of the threshold resistor's voltage-dependent model.

The plan's remaining budget goes to the mismatch samples and the jitter bench, which this release does not run.
