CI budget
=========

``.ci/run`` was timed on a clean clone with an empty HOME, limited to two cores (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), at commit 2d3f061. The packages were already installed on the machine, so the install step shows only the editable install and the tool check. On a new machine pip also downloads the packages of ``pyproject.toml``. The run took 52 min 53 s and ended with both sign-offs open (every failing item on ``signoff/pending``). During its large sign-off a second clean clone ran ``.ci/run`` on two other cores of the 8-core machine.

.. list-table::
   :header-rows: 1

   * - step
     - time on 2 cores
     - what runs
   * - install
     - 13 s
     - pip install of the package, tool check
   * - ``make test``
     - 477 s
     - 514 tests, with the gm/ID tables built from an empty cache
   * - build from source
     - 71 s
     - both flavours: Magic line extraction, sizing, calibration, netlists, benches and layouts, then ``make extract``
   * - sign-off, small
     - 1339 s
     - DRC, LVS, extraction, ten benches and two commands at three corners (848 s), five planted faults
   * - sign-off, large
     - 1273 s
     - as for small (834 s for the benches)

At 706fffc the same run took 37 min 37 s. Since then the noise bench (about 40 s a corner and flavour on one core) and the tests of the noise and jitter benches (about 90 s) were added. The benches were not timed one by one at 706fffc, so the rest of the growth is not assigned to any of them. In this run the hysteresis bench's DC sweeps took longest, 144 to 235 s a corner on the small flavour.

Every bench deck sets ``num_threads=1`` for ngspice. Without it ngspice evaluated the devices on several threads, which slowed the sign-off on a loaded machine and let an operating point land on a different root from one run to the next (the power bench printed 422 uA at tt in sign-off, and 355.7 uA when the same deck ran again). The threshold bench reads its 63 levels from a staircase in time (about 40 s a corner), because a DC sweep or a string of operating points on the extracted cell can converge to a false root of the threshold resistor's voltage-dependent model.

The jitter bench has no line here. With the comparator as built it takes 4 to 5 minutes a corner on the small flavour and about 9 on the large one, on one core of an 8-core machine (runs at commit 1d5ab37, ``doc/jitter_study.rst``). Its six runs would add about 20 minutes on two cores, so it runs outside CI (``make jitter``) until the rebuilt comparator shortens its events, and the jitter rows stay on ``signoff/pending``. The mismatch samples of the offset row are not budgeted yet.
