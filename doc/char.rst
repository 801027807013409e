=================
The characteriser
=================

The characteriser in ``char/`` measures each cell at each corner from the netlist that
``signoff extract`` writes (Magic's extraction with wire resistance and capacitance), which is
the netlist that signoff simulates again. It writes the Liberty files
``lib/ugard__tt_025C_1v80.lib`` and ``lib/ugard__ss_125C_1v60.lib`` and the Verilog models
``verilog/CELL.v``. All three are generated, and signoff's ``rebuilt`` compares each
committed copy with a rebuild.

Flow
====

.. list-table::
   :header-rows: 1

   * - step
     - command
     - output
   * - extraction
     - ``signoff extract signoff/ugard.toml CELL``
     - ``build/extracted/CELL.spice``
   * - one cell at one corner
     - ``tclsh char/main.tcl CELL CORNER``
     - ``build/char/CORNER/CELL.dict``
   * - Liberty of a corner
     - ``tclsh char/write_lib.tcl CORNER OUT.lib DICT ...``
     - ``build/lib/ugard__CORNER.lib``
   * - Verilog of a cell
     - ``tclsh char/write_verilog.tcl CELL LIB OUT.v``
     - ``build/verilog/CELL.v``

``make char`` runs these for every cell at both CI corners, side by side (``make -jN``), and
``make update-views`` copies the results over the committed views.

The corner's process, temperature and supply come from the locked corner files. The supply
is read from the kit Liberty file that the template names for the corner
(``sky130_fd_sc_hd__ss_100C_1v60.lib`` for ss_125C_1v60), and the characteriser stops when it
differs from the corner's ``vdd``. The models are ``libs.tech/combined/sky130.lib.spice``, the
section of the corner's process.

Session
=======

Each cell at each corner is one worker with one ngspice process in pipe mode
(``ngspice -p``), one thread, in its own run folder ``build/char/CORNER/CELL.run/``. The deck
holds the cell, one PWL source per input, one capacitor per output and the supply; it is
loaded once. A trial changes the PWL points and the load with ``alter``, runs ``tran`` and
writes the waves with ``wrdata``, and Tcl waits for an ``echo`` marker. We use ``alter`` on the
sources rather than ``alterparam`` and ``reset``, because ``reset`` parses the circuit again
(about 70 ms a trial, measured here). The figures are taken from the written waves in Tcl
(``char/wave.tcl``) rather than with ``meas``, because the pass rules look at the whole wave.
Every line that ngspice prints, stdout and stderr, is checked for errors, and a trial with an
error, a short transient or an unreadable value fails the cell.

The transient options are those of signoff's own re-simulation (``klu method=gear
reltol=1e-3 chgtol=1e-16 trtol=0.15``), with a step of at most 1/200 of the trial. Input
edges are straight ramps. A table slew is the 20% to 80% time, so an edge lasts slew / 0.6.
Delays are taken at 50% of VDD.

Pass rules
==========

An output that must switch (Q after D moves in a setup trial, or after the enable opens in a
pulse-width trial):

- it crosses 50% of VDD,
- its delay from the launching event (D for setup, the enable's opening edge for pulse
  width) is at most 10% over the reference delay at the same slews and load, taken with the
  latch held transparent or with a long pulse,
- it reaches 90% (10%) of VDD and keeps that band until 2 ns after the latch closes.

The third point is design review DR-15: a Q that reaches its new value and falls back fails.

An output that must stand (Q in a hold trial) moves at most 10% of VDD from its rail until
2 ns after the later of the two events. Both data edges are tried and written as the
``rise_constraint`` and ``fall_constraint`` tables, so each level is covered.

Searches
========

Setup, hold and pulse width are found by bisection with a fixed count of steps, never by
time. Each search simulates both ends of its range first and fails the cell when they do not
bracket a pass and a fail (design review DR-2). The first point of each table is searched over
its full range in 10 steps, and two more points spread over the passing side are then tried.
A failure there fails the cell, as the response is not monotonic. A window of failure narrower
than the spacing of these two points can escape them. Each later point starts from its
neighbour's answer, plus and minus 30% (at least 20 ps), in 5 steps, and falls back to the
full range where that does not bracket. The answer is the passing end of the last step, so
each value errs on the safe side by at most one step.

No full-swing pulse is narrower than its own two edges. Where the triangle pulse (width at
50% equal to the edge's full length) already stores the level, the pulse width is that
triangle. This holds at the two slower slews of the table, as in the kit's own files.

Tables
======

.. list-table::
   :header-rows: 1

   * - table
     - index
     - trial
   * - D to Q delay and slew (combinational, positive unate)
     - input transition 0.01 to 1.5 ns (7) x load 0.0005 to 0.16 pF (7), the kit's points
     - enable held open, D rises then falls
   * - GATE to Q delay and slew (rising_edge)
     - the same
     - latch closed on the old value, D takes the new one, GATE opens
   * - setup_falling and hold_falling of D, rise and fall
     - GATE transition x D transition, 0.01, 0.5, 1.5 ns
     - the searches above, load 0.0005 pF
   * - min_pulse_width of GATE (high)
     - GATE transition, 0.01, 0.5, 1.5 ns
     - the worse of storing 1 and storing 0
   * - pin capacitance
     - one value per edge
     - input charge over VDD at a 20 ps edge, with Q standing
   * - internal energy
     - as the delay tables; 1-D per input transition for the inputs
     - supply energy of the edge, less half the load's C VDD^2 and the leakage
   * - leakage
     - six states of D, GATE and Q
     - each state held 200 us, the mean supply power over its last third, at gmin 1e-15 (at
       ngspice's default of 1e-12 the junction conductances draw several times the leakage).
       A clocked inverter's stack node that a state leaves floating settles over tens of
       microseconds, so shorter holds read its charging current as leakage.
   * - max_capacitance of each output
     - one value a corner
     - no trial of its own, see below

The energy of an output edge follows the convention of the kit's files, so that a falling
output at a heavy load has a negative internal energy (the load's charge is returned).

An output's ``max_capacitance`` is the load at which its slower transition reaches the file's
``max_transition`` (1.5 ns). The writer takes the least such load over the rise and fall
transition tables of every delay arc of the pin and every input transition, and reads each
row linearly between the two load points either side, as timing analysis reads the table.
Where no row reaches 1.5 ns it gives the largest load point, since the table says nothing
beyond it, and a row that starts above 1.5 ns is an error. ``make update-views`` on the tree
of commit 4ccb5c2 wrote 0.0867 pF for ug_latp_1's Q at tt_025C_1v80 and 0.0648 pF at
ss_125C_1v60. The kit's tt file gives dlxtp_1's Q 0.160227 pF, the load at which its own Q
reaches 1.49 to 1.50 ns. ``tests/liberty.test`` compares the tt value with a reading of the
table by hand.

Cost
====

``make bench-char`` runs each cell and corner alone and prints its time. On commit 141ccf5:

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

The plan's target is 150 CPU-s a cell and corner, so the delay grid stays 7x7. The delay
tables take 98 trials, the constraint tables about 280 with their searches, the pulse widths
about 40, and the input pins, references and leakage the rest. A trial of a few
nanoseconds costs 0.1 to 0.25 s.

Results of ug_latp_1
====================

A few entries of ``lib/ugard__tt_025C_1v80.lib`` and ``lib/ugard__ss_125C_1v60.lib``, as
written on commit a43fc72 for the 14-transistor cell (ps, fF, pW). The cell redrawn in commit
11e3936 has new tables, which this note does not quote. *Timing bench of ug_latp_1* gives its
single-point figures and its grid beside dlxtp_1's.

.. list-table::
   :header-rows: 1

   * - entry
     - tt_025C_1v80
     - ss_125C_1v60
   * - D to Q, rise / fall, at 0.01 ns and 0.5 fF
     - 127.1 / 208.4
     - 215.7 / 331.6
   * - GATE to Q, rise / fall, at 0.01 ns and 0.5 fF
     - 108.4 / 190.5
     - 183.4 / 304.9
   * - setup of D, rise / fall, at 0.01 ns and 0.01 ns
     - 120.2 / 164.9
     - 216.9 / 302.8
   * - hold of D, rise / fall, at 0.01 ns and 0.01 ns
     - -76.6 / -115.3
     - -133.5 / -179.1
   * - GATE pulse width at 0.01 ns
     - 147.0
     - 274.5
   * - pin capacitance D / GATE
     - 1.66 / 2.87
     - 1.63 / 2.83
   * - leakage, mean of six states
     - 10.9
     - 97.1

In ``.ci/run`` on commit a43fc72, signoff's ``logic``, ``liberty`` and ``arcs`` pass for
ug_latp_1 at both corners. ``arcs`` simulates one point of each table again and finds every
delay and slew within 5% or 2 ps, every constraint working at its value and disturbed 30%
short of it, and capacitance, energy and leakage within its factor of 1.35.

Staleness
=========

Each Liberty file records per cell two hashes, as the user attributes
``ugard_netlist_sha256`` (the extracted netlist) and ``ugard_inputs_sha256`` (the sources in
``char/``, ``tcl/ugard/corners.tcl``, the settings, the corner and the model files of its
process). ``tests/hash.test`` fails when a committed Liberty file names a hash that the tree
does not give (design review DR-19).
