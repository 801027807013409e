======
Budget
======

CI must end within 60 minutes on this machine's 8 cores, and within CI's hard limit of 120
minutes on a machine with only 2 (the plan, section 11). The whole of ``.ci/run`` must
therefore stay under about 200 CPU-minutes. ``make test`` prints the wall and CPU time (user
and system, with children) of each stage through ``tools/stage``.

Runs
====

Both runs are of ``.ci/run`` on a fresh clone of commit b8abb9e, with a copy of the shared
folder beside it, on this machine (8 cores).

- On 8 cores, HOME was an empty folder.
- On 2 cores, the run was under ``taskset -c 0,1`` with HOME unset (``.ci/run`` gives it a
  fresh folder).

The stage figures are those ``tools/stage`` printed, and the whole-run figures are from GNU
``time``.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
   * - views (netlist, GDS, LEF of ug_latp_1, site LEF)
     - 0.8 s
     - 0.8 s
     - 0.8 s
     - 0.7 s
   * - sweep (five sweep cells in one Magic run, reference netlists)
     - 2.5 s
     - 2.5 s
     - 2.6 s
     - 2.6 s
   * - extract (``signoff extract signoff/pcells.toml``)
     - 8.4 s
     - 20.8 s
     - 9.3 s
     - 16.1 s
   * - fingers (``tools/check_pcells``)
     - 0.2 s
     - 0.2 s
     - 0.3 s
     - 0.2 s
   * - tcltest (395 tests)
     - 3.7 s
     - 3.7 s
     - 4.1 s
     - 4.1 s
   * - area (LEF-size area check)
     - 0.0 s
     - 0.0 s
     - 0.0 s
     - 0.0 s
   * - ``signoff run signoff/ugard.toml``
     - 8.4 s
     - 19.1 s
     - 9.4 s
     - 16.6 s
   * - ``signoff run signoff/pcells.toml`` (drc, lvs, pex, the bench at three corners, two
       faults)
     - 34.2 s
     - 101.3 s
     - 52.7 s
     - 84.3 s
   * - whole ``.ci/run`` (apt, checks, ``make test``)
     - 61.4 s
     - 151.7 s
     - 82.2 s
     - 127.8 s

In the 8-core run, signoff's report gives these times for the sweep's checks: drc 7.1 s, lvs
3.1 s, pex 6.9 s, the ``pcell_ion`` bench 23.4 s (its three corners at once), and the two
faults 10.0 s. The earlier runs, on commit 6b70bc2, took 14.7 s (8 cores) and 16.5 s (2
cores) for the whole ``.ci/run``.

Against the plan's budget
=========================

The plan's budget is in CPU-minutes for the full library of 10 cells. The figures below are
from the 2-core run.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - used now
   * - install, tcltest, pytest
     - 3
     - 0.1 (no pytest layer yet)
   * - schematics, layouts, extraction
     - 3
     - 0.01 (one cell)
   * - signoff drawn checks, abutment
     - 15
     - 0.3 (one cell)
   * - primitive sweep (pcells.toml) with its faults
     - 10
     - 1.7 (sweep, extraction, finger check and ``signoff run signoff/pcells.toml``)

The rest of the plan's budget has nothing to spend it on yet:

- characterisation, and signoff's logic, liberty and arcs
- benches, the block, and the faults of the cells and the block

Each comes with its own issue and is measured on 2 cores.
