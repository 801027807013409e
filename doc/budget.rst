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

Timing bench with the constraint grid
=====================================

Since commit 7fcb071, ``timing_ug_latp_1`` searches setup and hold at the nine points of the
constraint grid for ug_latp_1 and for sky130_fd_sc_hd__dlxtp_1, both in one ngspice session
at each corner. We measured one run at each CI corner:

.. list-table::
   :header-rows: 1

   * - corner, cell
     - trials
     - wall
     - CPU
   * - tt_025C_1v80, ug_latp_1
     - 272
     - 61.2 s
     - 59.2 s
   * - tt_025C_1v80, dlxtp_1
     - 492
     - 119.0 s
     - at most 123.4 s
   * - tt_025C_1v80, whole ``signoff sim``
     - 764
     - 183.0 s
     - 182.6 s
   * - ss_125C_1v60, ug_latp_1
     - 272
     - 60.0 s
     - 57.3 s
   * - ss_125C_1v60, dlxtp_1
     - 513
     - 106.5 s
     - 106.5 s
   * - ss_125C_1v60, whole ``signoff sim``
     - 785
     - 169.8 s
     - 169.0 s

The runs are ``/usr/bin/time -f "%e %U %S" signoff sim signoff/ugard.toml timing_ug_latp_1
--corner tt_025C_1v80`` and the same with ``--corner ss_125C_1v60``, on commit 7fcb071 after
``make views``, one after the other on this machine (8 cores, shared with other work). Each
run is one tclsh and one ngspice with one thread (the bench's ``.spiceinit`` sets
``num_threads=1``), so each used one core. The trials are the counts that the bench prints on
stderr, and each run's ngspice log holds as many ``tran`` commands. The whole run's figures
are GNU ``time``'s.

The split between the two cells was taken by a sampler outside the repository. It read the
CPU time of the bench's tclsh and of its ngspice from ``/proc`` every 50 ms, and marked the
moment the kit cell's first trial (``alter ckit_q``) reached the ngspice log, so the split is
good to one trial (about 0.2 s). A cell's wall time runs from the bench's start to the split,
or from the split to the bench's end. The rest of the whole run is signoff's own work, which
includes extracting both cells, and took 3.3 s of wall time and 5.3 s of CPU at ss. At tt the
sampler missed the bench's last CPU reading, so the kit cell's CPU there is the run's less
ours, with signoff's own work included.

A trial of either cell costs about 0.21 s of CPU, so the kit cell costs more because it runs
more trials. Of the 32 points of its tables that start from a neighbour, 26 at tt and 29 at ss
do not bracket within 30% and are searched again over the full range, at 14 trials each. Its
four tables thus take 462 trials at tt and 483 at ss, where a full-range search of every point
would take 440. The trial counts are those of the run on commit 13611f0 in the note *Timing
bench of ug_latp_1*, section Constraint grid, and GNU ``time``'s wall times are 4% shorter
than that run's.

For the full library we assume that each of the ten cells has a bench that costs as much as
ug_latp_1's with its kit twin, which is the whole run's CPU at each corner. One cell at both
CI corners then costs 182.6 + 169.0 = 351.6 CPU-s, and ten cells 3516 CPU-s, or 58.6
CPU-minutes. The projection is over the plan's 30 CPU-minutes for all signoff benches (timing,
glitch and taper) by 28.6 CPU-minutes, so the timing bench alone would take nearly twice the
line. On 2 cores the twenty runs go two at a time, so they would take
(183.0 + 169.8) x 10 / 2 = 1764 s, or 29.4 minutes of wall time, if two runs side by side each
run as fast as one alone. Note that the row for the signoff benches in the table above is from
commit 9d54ff1, before the grid, and that one cell's bench now costs 5.9 CPU-minutes.

A whole ``.ci/run`` of commit b369ed9 on a fresh clone, under ``taskset -c 6,7`` (2 cores of
the shared machine) with CI=true and HOME empty, ran from 22:23:26 to 22:32:44, about 9.3
minutes. Its stages sum to 558 s of wall time, and signoff's ``spec`` check, which runs
``timing_ug_latp_1`` at both corners, took 185 s of it. That bounds one cell's benches at 6.2
CPU-minutes on 2 cores, against the 1.6 of the table above.

After the redraw of ug_latp_1, ``.ci/run`` on a fresh clone of commit 6b9f1e2 (8 cores, HOME
empty) took 734 s. Its stages: char 164.5 s of wall time (319.1 s CPU), tcltest 60.7 s, block
97.2 s, signoff 328.6 s (639.8 s CPU) and the primitive sign-off 59.4 s. Characterisation took
86.7 s on commit 9d54ff1 and 148.3 s in the same run on commit 11e3936, before the leakage
states were held 200 us. We have not split the growth between the larger netlist and the
number of trials.
