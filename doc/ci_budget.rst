CI budget
=========

``.ci/run`` was timed on a clean clone with an empty HOME, limited to two cores (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), at commit 2cce558, on an 8-core machine while a second clean clone ran ``.ci/run`` on the other six cores. The packages were already installed on the machine, so the install step shows only the editable install and the tool check. On a new machine pip also downloads the packages of ``pyproject.toml``. The run took 17 min 29 s and ended with both sign-offs open (every failing item on ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - step
     - time on 2 cores
     - what runs
   * - install
     - 4 s
     - pip install of the package, tool check
   * - ``make test``
     - 166 s
     - 526 tests, with the gm/ID tables built from an empty cache
   * - build from source
     - 27 s
     - both flavours: Magic line extraction, sizing, calibration, netlists, benches and layouts, then ``make extract``
   * - sign-off, small
     - 425 s
     - DRC, LVS, extraction, ten benches and two commands at three corners, five planted faults
   * - sign-off, large
     - 427 s
     - as for small

The same command took 52 min 53 s at commit 2d3f061 (``make test`` 477 s, sign-offs 1339 and 1273 s) and 37 min 37 s at 706fffc, on the machine of those runs. The jitter bench's runs at f79892e took 2.3 to 2.8 times as long on that machine as those at 1d5ab37 on this one, so the two sets of timings are not compared step by step.

Every bench deck sets ``num_threads=1`` for ngspice. Without it ngspice evaluated the devices on several threads, which slowed the sign-off on a loaded machine and let an operating point land on a different root from one run to the next (the power bench printed 422 uA at tt in sign-off, and 355.7 uA when the same deck ran again). The threshold bench reads its 63 levels from a staircase in time (about 40 s a corner), because a DC sweep or a string of operating points on the extracted cell can converge to a false root of the threshold resistor's voltage-dependent model.

The jitter bench has no line here. With the comparator as built it takes 4 to 5 minutes a corner on the small flavour and about 9 on the large one, on one core of this machine (runs at commit 1d5ab37, ``doc/jitter_study.rst``). Its six runs would add about 20 minutes on two cores, which fits the 60 minutes here but not on the machine of the 2d3f061 run. It runs outside CI (``make jitter``) while the small flavour's timing mode does not fire and the large flavour takes more than the plan's 8 minutes a corner, and the jitter rows stay on ``signoff/pending``. The mismatch samples of the offset row are not budgeted yet.
