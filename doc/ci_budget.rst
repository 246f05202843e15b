CI budget
=========

``.ci/run`` was timed on a clean clone with an empty HOME, limited to two cores (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), at commit 8135029. The packages were already installed on the machine, so the install step shows only the editable install and the tool check; on a new machine pip also downloads the packages of ``pyproject.toml``. The ngspice processes were counted in a second run of the same commit, on the other cores, with a wrapper in front of ngspice on PATH that logs each call.

.. list-table::
   :header-rows: 1

   * - step
     - time on 2 cores
     - ngspice processes
     - what runs
   * - install
     - 12 s
     - 0
     - pip install of the package, tool check
   * - ``make test``
     - 103 s
     - 109
     - 188 tests, with the gm/ID tables built from an empty cache (63 processes)
   * - build from source
     - 12 s
     - 0
     - both flavours: Magic line extraction, sizing, netlists, benches and layouts
   * - sign-off, small
     - 111 s
     - 9
     - DRC, LVS, extraction, three benches at three corners, two planted faults
   * - sign-off, large
     - 88 s
     - 9
     - as for small
   * - total
     - 326 s
     - 127
     -

The plan allows 49 minutes on two cores against the 60-minute limit. This release runs no mismatch samples and no jitter or ToT bench, which is where the plan's budget goes.
