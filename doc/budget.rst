======
Budget
======

CI must end within 60 minutes on this machine's 8 cores, and within CI's hard limit of 120
minutes on a machine with only 2 (the plan, section 11). The whole of ``.ci/run`` must
therefore stay under about 200 CPU-minutes. ``make test`` prints the wall and CPU time (user
and system, with children) of each stage through ``tools/stage``.

Runs
====

Both runs are of ``.ci/run`` on a fresh clone of commit 9d54ff1, with a copy of the shared
folder beside it, on this machine (8 cores), one after the other.

- On 8 cores, HOME was an empty folder.
- On 2 cores, the run was under ``taskset -c 0,1`` with HOME unset (``.ci/run`` gives it a
  fresh folder).

The stage figures are those ``tools/stage`` printed, and the whole-run figures are from GNU
``time``. Both runs ended with ``ugard: 635 passed, 0 failed`` and both sign-off runs in
SIGNOFF OPEN.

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
     - 0.9 s
     - 0.9 s
   * - sweep (five sweep cells in one Magic run, reference netlists)
     - 4.0 s
     - 4.0 s
     - 4.0 s
     - 3.9 s
   * - extract (``signoff extract signoff/pcells.toml``)
     - 8.6 s
     - 22.4 s
     - 14.7 s
     - 24.8 s
   * - fingers (``tools/check_pcells``)
     - 0.2 s
     - 0.2 s
     - 0.4 s
     - 0.4 s
   * - char (extraction of ug_latp_1, then both CI corners side by side, Liberty and
       Verilog)
     - 86.7 s
     - 170.8 s
     - 83.6 s
     - 162.7 s
   * - tcltest (635 tests)
     - 37.5 s
     - 37.5 s
     - 45.8 s
     - 45.3 s
   * - area (LEF-size area check)
     - 0.1 s
     - 0.1 s
     - 0.1 s
     - 0.1 s
   * - block (cgreg through OpenROAD-flow-scripts from scratch, the rail test twice, the
       routability report)
     - 112.9 s
     - 162.8 s
     - 91.5 s
     - 104.0 s
   * - ``signoff run signoff/ugard.toml`` (drawn checks, logic, liberty, arcs, routed, the
       timing bench at two corners, two faults)
     - 100.0 s
     - 197.9 s
     - 87.1 s
     - 140.1 s
   * - ``signoff run signoff/pcells.toml`` (drc, lvs, pex, the bench at three corners, two
       faults)
     - 48.4 s
     - 131.5 s
     - 75.2 s
     - 119.3 s
   * - whole ``.ci/run`` (apt, checks, ``make test``)
     - 403.9 s
     - 732.6 s
     - 408.2 s
     - 606.4 s

signoff's report of the 8-core run gives, for the library: logic 8 s, liberty 2 s, arcs 15 s,
routed 17 s, spec 52 s (``timing_ug_latp_1`` at both corners at once) and the two faults
46 s. The 2-core run gives logic 19 s, arcs 49 s, routed 46 s, spec 49 s and faults 36 s.
signoff reports wall time only for its checks. The flow runs with ``NUM_CORES`` set to the
cores ``nproc`` gives, and on 8 cores the block stage used more CPU and more wall time than
on 2; we did not look into why. The whole run takes the same time on 2 cores as on 8, well
inside both limits.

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
     - 0.8 (no pytest layer yet)
   * - schematics, layouts, extraction
     - 3
     - 0.02 (one cell)
   * - characterisation, 2 CI corners
     - 50
     - 2.7 (one cell; 10 cells at this rate would take about 27)
   * - signoff ``logic``, ``liberty``, ``arcs``
     - 50
     - at most 2.3 (70 s of wall time on 2 cores, one cell)
   * - signoff benches (timing, glitch, taper)
     - 30
     - at most 1.6 (49 s of wall time on 2 cores, ``timing_ug_latp_1`` at two corners)
   * - signoff drawn checks, abutment, routed DRC and LVS
     - 15
     - at most 1.9 (the drawn checks, and 46 s of wall time for ``routed``)
   * - the block through OpenROAD-flow-scripts
     - 10
     - 1.7
   * - faults
     - 20
     - at most 1.2 (36 s of wall time on 2 cores, ``swap_d_gate`` and ``no_pdn_hooks``)
   * - primitive sweep (pcells.toml) with its faults
     - 10
     - 2.5 (sweep, extraction, finger check and ``signoff run signoff/pcells.toml``)

The whole 2-core run used 10.1 CPU-minutes of the plan's 191. The glitch and taper benches
and the faults of the ICGs come with their own issues and are measured on 2 cores.
