======
Budget
======

CI must end within 60 minutes on this machine's 8 cores, and within CI's hard limit of 120
minutes on a machine with only 2 (the plan, section 11). The whole of ``.ci/run`` must
therefore stay under about 200 CPU-minutes. ``make test`` prints the wall and CPU time (user
and system, with children) of each stage through ``tools/stage``.

Runs
====

Both runs are of ``.ci/run`` on a fresh clone of commit a7b7965, with a copy of the shared
folder beside it, on this machine (8 cores), one after the other.

- On 8 cores, HOME was an empty folder.
- On 2 cores, the run was under ``taskset -c 0,1`` with HOME unset (``.ci/run`` gives it a
  fresh folder).

The stage figures are those ``tools/stage`` printed, and the whole-run figures are from GNU
``time``. Both runs ended with ``ugard: 589 passed, 0 failed`` and both sign-off runs in
SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
   * - views (netlist, GDS, LEF of ug_latp_1, site LEF)
     - 0.9 s
     - 0.9 s
     - 0.9 s
     - 0.9 s
   * - sweep (five sweep cells in one Magic run, reference netlists)
     - 2.6 s
     - 2.6 s
     - 2.8 s
     - 2.8 s
   * - extract (``signoff extract signoff/pcells.toml``)
     - 9.4 s
     - 21.5 s
     - 10.6 s
     - 18.6 s
   * - fingers (``tools/check_pcells``)
     - 0.2 s
     - 0.2 s
     - 0.3 s
     - 0.2 s
   * - char (extraction of ug_latp_1, then both CI corners side by side, Liberty and
       Verilog)
     - 89.1 s
     - 176.2 s
     - 72.2 s
     - 141.3 s
   * - tcltest (589 tests)
     - 29.5 s
     - 29.5 s
     - 32.2 s
     - 32.2 s
   * - area (LEF-size area check)
     - 0.0 s
     - 0.0 s
     - 0.0 s
     - 0.0 s
   * - ``signoff run signoff/ugard.toml`` (drawn checks, logic, liberty, arcs, the timing
       bench at two corners, one fault)
     - 44.2 s
     - 112.6 s
     - 52.6 s
     - 97.6 s
   * - ``signoff run signoff/pcells.toml`` (drc, lvs, pex, the bench at three corners, two
       faults)
     - 45.1 s
     - 129.1 s
     - 70.5 s
     - 112.3 s
   * - whole ``.ci/run`` (apt, checks, ``make test``)
     - 226.5 s
     - 478.2 s
     - 246.0 s
     - 409.8 s

signoff's report of the 8-core run gives, for the library: logic 4 s, liberty 2 s, arcs
8 s, spec 38 s (``timing_ug_latp_1`` at both corners at once) and the ``swap_d_gate`` fault
5 s. The 2-core run gives logic 10 s, arcs 45 s and spec 46 s. signoff reports wall
time only for its checks. The char stage took longer on 8 cores than on 2; we did not look
into why.

Characterisation alone
======================

``make bench-char`` characterises each cell at each CI corner alone, one after the other,
and prints each one's time. On commit 141ccf5:

.. list-table::
   :header-rows: 1

   * - cell, corner
     - trials
     - wall
     - CPU
   * - ug_latp_1, tt_025C_1v80
     - 590
     - 84.2 s
     - 84.6 s
   * - ug_latp_1, ss_125C_1v60
     - 597
     - 83.4 s
     - 83.9 s

The plan's target is 150 CPU-s a cell and corner (design review DR-8).

Against the plan's budget
=========================

The plan's budget is in CPU-minutes for the full library of 10 cells. The figures below are
from the 2-core run. Where signoff gives only wall time, the bound is that time on both
cores.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - used now
   * - install, tcltest, pytest
     - 3
     - 0.5 (no pytest layer yet)
   * - schematics, layouts, extraction
     - 3
     - 0.02 (one cell)
   * - characterisation, 2 CI corners
     - 50
     - 2.4 (one cell; 10 cells at this rate would take about 24)
   * - signoff ``logic``, ``liberty``, ``arcs``
     - 50
     - at most 1.9 (57 s of wall time on 2 cores, one cell)
   * - signoff benches (timing, glitch, taper)
     - 30
     - at most 1.5 (46 s of wall time on 2 cores, ``timing_ug_latp_1`` at two corners)
   * - signoff drawn checks, abutment
     - 15
     - 0.3 (one cell)
   * - faults
     - 20
     - at most 0.2 (5 s of wall time on 2 cores, ``swap_d_gate``)
   * - primitive sweep (pcells.toml) with its faults
     - 10
     - 2.2 (sweep, extraction, finger check and ``signoff run signoff/pcells.toml``)

The whole 2-core run used 6.8 CPU-minutes of the plan's 191. The block, the glitch and taper
benches, and the faults of the ICGs and of the block come with their own issues and are
measured on 2 cores.
