=========================
Timing bench of ug_latp_1
=========================

The specification bounds six figures of ug_latp_1 against the kit's latch
sky130_fd_sc_hd__dlxtp_1, both simulated in the same bench at the same corner from the
netlists that ``signoff extract`` writes:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - limit (stretch)
   * - ``timing_ug_latp_1.setup_ratio``
     - the worse setup of the two data edges, ours over the kit cell's
     - 1.25 (1.0)
   * - ``timing_ug_latp_1.hold_excess_ps``
     - the worse (later) hold of the two data edges, ours less the kit cell's
     - -500 to 25 ps (0 ps)
   * - ``timing_ug_latp_1.delay_ratio``
     - GATE to Q delay, the mean of rise and fall, ours over the kit cell's
     - 1.25 (1.0)
   * - ``timing_ug_latp_1.energy_ratio``
     - energy drawn from the supply over one clock cycle with Q toggling, ours over the kit
       cell's
     - (1.0)
   * - ``timing_ug_latp_1.setup_table_excess_ps``
     - at each of the nine points of the constraint grid, the worse setup, ours less the kit
       cell's; the greatest over the points
     - -2000 to 50 ps
   * - ``timing_ug_latp_1.hold_table_excess_ps``
     - the same for the worse (later) hold
     - -2000 to 25 ps

Setup and hold nearly cancel in a latch, so each is bounded on its own and never their sum.

Bench
=====

signoff runs ``tclsh benches/timing.tcl ug_latp_1 sky130_fd_sc_hd__dlxtp_1`` once per corner.
The bench holds both cells in one ngspice session (pipe mode, one thread), in the run folder
that signoff gives it. The deck includes signoff's header and netlist and places each cell
with its own PWL sources on D and GATE, its own load capacitor on Q and its own zero-volt
source in the supply branch (``vug_vpwr``, ``vkit_vpwr``), which reads that cell's supply
current. The kit cell's VPB goes to its supply branch and VNB to ground. No net is named
``vdd``, since the header defines ``.param vdd`` and ngspice then wires subcircuit ports on
such a net to the wrong nodes.

A trial drives one cell while the other idles with GATE high and D low, so that its state is
defined. Our cell is measured first, then its sources go back to rest and the kit cell is
measured.

The trials are the characteriser's own (``char/latch.tcl``), with its pass rules and its
search ranges (``char/char.tcl``), so that the Liberty value of our cell seeds the bench's
search of the same quantity. The note *The characteriser*, sections Pass rules and Searches,
describes them. In short, a setup trial passes when Q reaches the new value of D no more than
10% later than the D to Q delay of the transparent latch and keeps it until 2 ns after GATE
falls (design review DR-15). A hold trial passes when Q moves less than 10% of VDD. A pulse
trial passes when Q takes the new value within 10% of the GATE to Q delay and keeps it.

.. list-table::
   :header-rows: 1

   * - measurement
     - conditions (grid points of our Liberty files and the kit's)
     - method
   * - setup of D rise and D fall
     - GATE and D slew each 0.01, 0.5 and 1.5 ns (the nine points of the constraint tables),
       load 0.0005 pF
     - bisection of the D edge against GATE's fall
   * - hold of D rise and D fall
     - the same
     - bisection of the D edge after GATE's fall
   * - GATE pulse width, storing 1 and storing 0
     - GATE slew 0.01 ns, load 0.0005 pF
     - bisection of the high pulse
   * - GATE to Q delay, rise and fall
     - GATE slew 0.0531329 ns, load 0.00342157 pF
     - the characteriser's GATE to Q trial
   * - energy per cycle
     - slew 0.0531329 ns on D and GATE, load 0.00342157 pF, 10 ns cycle
     - VDD times the supply branch's charge over two cycles, divided by two

The single-point setup and hold are the grid's point at GATE and D slew 0.01 ns, which is
searched once. The setup pass rule takes as its reference the D to Q delay of the
transparent latch at the same D slew and load, as the characteriser does, so the bench
measures that delay first at each of the three D slews.

Searches
--------

Our cell's searches start from the value of ``lib/ugard__CORNER.lib`` at the same grid point,
plus and minus 30% (at least 20 ps), in 5 steps. When that range does not bracket a pass and
a fail, the bench fails and says that the Liberty value is more than 30% off. Liberty gives one
pulse width, the worse of the two levels, so only the worse level must lie within its range.
A level that stores already at the range's lower end is searched from the triangle pulse (a
width equal to the edge's full length) up to that end, in 5 steps. When both levels store
below the range, the bench fails.

The kit cell's pulse width is searched over the characteriser's full range in 10 steps, from
the triangle (16.7 ps) to 1.5 ns above it. Its setup and hold tables come from the
characteriser's own loop, ``char::constraint_table``. The point at 0.01/0.01 ns is searched
over the full range in 10 steps (-0.32 to 1.52 ns for setup, -1.52 to 0.82 ns for hold),
followed by the characteriser's two probes of the passing side. Every other point starts
from its neighbour's value plus and minus 30% (at least 20 ps) in 5 steps: along a row from
the point before, and a row's first point from the row above. Where that range does not
bracket, the point is searched over the full range again in 10 steps. The probes are left out
of every other search of the bench, so a window of failure inside the passing side would go
unseen there.

Each value is the passing end of the last step. A step of a seeded search is 1.9% of its
seed (at least 1.25 ps). A step over the full range is 1.8 ps (setup) and 2.3 ps (hold) at
0.01/0.01 ns, and grows with the slews to 6.6 and 7.1 ps at 1.5/1.5 ns.

Energy
------

Each 10 ns cycle closes the latch at 1 ns, moves D at 3 ns and opens the latch at 6 ns (50%
duty), and D alternates from cycle to cycle, so Q toggles once a cycle on GATE's rising edge.
The first cycle sets the state. The energy is VDD times the charge of the cell's supply branch
over the next two cycles (one rise and one fall of Q), halved. The bench checks that Q is high,
low and high at the end of the three cycles. The energy includes the load's C VDD^2 / 2 per
cycle (5.54 fJ at 1.8 V) and the leakage, and leaves out the charge of the input sources.

Output
------

.. list-table::
   :header-rows: 1

   * - output
     - content
   * - stdout
     - ``ug_NAME`` and ``kit_NAME`` for each NAME of ``setup_rise_ps``, ``setup_fall_ps``,
       ``setup_ps`` (the worse), ``hold_rise_ps``, ``hold_fall_ps``, ``hold_ps`` (the later),
       ``pulse_one_ps``, ``pulse_zero_ps``, ``pulse_ps`` (the longer), ``delay_rise_ps``,
       ``delay_fall_ps``, ``delay_ps`` (the mean) and ``energy_fj``, then ``setup_ratio``,
       ``hold_excess_ps``, ``delay_ratio`` and ``energy_ratio``
   * - stdout, the grid
     - ``ug_NAME_C_D_ps``, then ``kit_NAME_C_D_ps``, for each NAME of ``setup_rise_table``,
       ``setup_fall_table``, ``setup_table`` (the worse), ``hold_rise_table``,
       ``hold_fall_table`` and ``hold_table`` (the later), with C the index of GATE's slew and D
       that of D's slew (0, 1 and 2 for 0.01, 0.5 and 1.5 ns), then ``setup_table_excess_ps``
       and ``hold_table_excess_ps``
   * - stderr
     - the trial count of each cell and the run time
   * - ``searches.txt``
     - every trial of every search, with its offset and result
   * - ``ngspice/``
     - the deck, the session's log and its ``.spiceinit``

The bench does not judge the figures, signoff does. It exits non-zero, and prints no figure,
when a ``SIGNOFF_`` setting is unset, when the header, the netlist or our Liberty file is missing,
when the netlist lacks either cell or the kit cell has a port that is neither a supply nor D,
GATE or Q, when a seed is garbled or a point of the grid is missing from our Liberty table,
when a search of our cell or a full-range search of the kit cell does not bracket,
when ngspice reports an error or writes an unreadable wave, when Q does not settle where a
trial expects it, and when the kit cell's setup, delay or energy is not above zero.
``tests/timing.test`` tests these failures without ngspice, on the inputs under
``tests/cases/timing/``, all but ngspice's errors and Q's settling, which the characteriser's
own code raises. One end-to-end test runs the delay and energy trials of both cells in
ngspice (about 6 s) and compares them with the committed run at tt.

Netlists
========

Both netlists come from ``signoff extract signoff/ugard.toml ug_latp_1
sky130_fd_sc_hd__dlxtp_1``, and signoff concatenates them into the run's ``cells.spice``.
They are not extracted alike. Ours has wire resistance and capacitance. The kit cell's has
capacitance only. The kit's Liberty files come from its own characterisation, whose netlist
and pass criteria we do not have, so the kit cell's figures here need not equal those of its
Liberty files.

.. list-table::
   :header-rows: 1

   * - netlist
     - transistors
     - resistors
     - capacitors (total)
   * - ug_latp_1
     - 14
     - 71
     - 130 (7.03 fF)
   * - sky130_fd_sc_hd__dlxtp_1
     - 18
     - none
     - 66 (8.03 fF)

Results
=======

``signoff sim signoff/ugard.toml timing_ug_latp_1 --corner tt_025C_1v80`` and the same with
``--corner ss_125C_1v60``, on commit 141ccf5 with ``benches/timing.tcl`` not yet committed.
The bench's runs within ``.ci/run`` on a fresh clone of commit a7b7965 (8 cores, and
``taskset -c 0,1``) printed every figure the same, to the last digit. The bench with the
constraint grid prints these figures the same too (section Constraint grid).

.. list-table::
   :header-rows: 1

   * - figure (ps, fJ)
     - ug_latp_1, tt
     - dlxtp_1, tt
     - ug_latp_1, ss
     - dlxtp_1, ss
   * - setup, D rise
     - 120.2
     - 204.3
     - 216.9
     - 333.2
   * - setup, D fall
     - 164.9
     - 34.2
     - 302.8
     - 80.8
   * - hold, D rise
     - -78.0
     - -192.8
     - -133.5
     - -313.5
   * - hold, D fall
     - -115.3
     - -24.2
     - -179.1
     - -62.9
   * - pulse width, storing 1
     - 100.2
     - 177.8
     - 186.7
     - 303.8
   * - pulse width, storing 0
     - 147.0
     - 98.7
     - 274.5
     - 185.1
   * - GATE to Q, Q rise
     - 160.2
     - 323.2
     - 253.7
     - 516.3
   * - GATE to Q, Q fall
     - 244.7
     - 290.9
     - 378.2
     - 488.2
   * - GATE to Q, mean
     - 202.5
     - 307.1
     - 315.9
     - 502.3
   * - energy per cycle
     - 40.05
     - 59.25
     - 32.11
     - 47.70

.. list-table::
   :header-rows: 1

   * - specification figure
     - tt_025C_1v80
     - ss_125C_1v60
     - limit
   * - setup_ratio
     - 0.807 (164.9 / 204.3)
     - 0.909 (302.8 / 333.2)
     - 1.25
   * - hold_excess_ps
     - -53.8 (-78.0 less -24.2)
     - -70.6 (-133.5 less -62.9)
     - -500 to 25
   * - delay_ratio
     - 0.659
     - 0.629
     - 1.25
   * - energy_ratio
     - 0.676
     - 0.673
     - (1.0)

Every row holds at both corners, the stretch rows too. Note that the worse data edge is not
the same in the two cells. Our setup is worst for D falling and our hold for D rising, while
the kit cell's setup is worst for D rising and its hold for D falling. Edge by edge, our hold
at tt is later than the kit cell's for D rising (-78.0 against -192.8 ps) and earlier for D
falling (-115.3 against -24.2 ps). The specification compares the worse edges.

Our cell has one clock inverter, where the kit cell has two, and a single inverter from the
storage node to Q, where the kit cell has two. The C V^2 sum below gives 11.6 fJ a cycle to
our clock inverter's output and 27.4 fJ to the kit's two.

Without the grid, each corner took 122 trials (46 for our cell, 76 for the kit cell). ``/usr/bin/time`` gave
31.6 s of user time for the tt command and 30.1 s for ss, ngspice and signoff's own work
included, on the shared machine. Earlier runs of the same commands took 31 to 39 s. A kit trial takes about 0.3 s, of which ngspice's transient analysis is about
0.16 s. The remainder lies outside ngspice's analysis, and we did not split it further.
Loading the models and both netlists takes 0.3 s, once a session.

Constraint grid
---------------

The same two commands on commit 13611f0, which measures setup and hold of both cells at the
nine points of the constraint grid. The outputs are committed as
``tests/cases/timing/tt_025C_1v80.out`` and ``ss_125C_1v60.out``. Their single-point figures
are those of the tables above, to the last digit. The tables below give the worse edge of
each point (ps) and the excess of ours over the kit cell's.

.. list-table::
   :header-rows: 1

   * - worse setup, GATE / D slew (ns)
     - ug_latp_1, tt
     - dlxtp_1, tt
     - excess, tt
     - ug_latp_1, ss
     - dlxtp_1, ss
     - excess, ss
   * - 0.01 / 0.01
     - 164.9
     - 204.3
     - -39.4
     - 302.8
     - 333.2
     - -30.4
   * - 0.01 / 0.5
     - 377.4
     - 279.1
     - 98.3
     - 519.8
     - 470.6
     - 49.2
   * - 0.01 / 1.5
     - 684.3
     - 410.3
     - 274.0
     - 882.4
     - 594.1
     - 288.3
   * - 0.5 / 0.01
     - 421.4
     - 103.1
     - 318.3
     - 460.3
     - 217.0
     - 243.3
   * - 0.5 / 0.5
     - 425.2
     - 173.4
     - 251.8
     - 589.7
     - 352.9
     - 236.8
   * - 0.5 / 1.5
     - 590.0
     - 214.0
     - 376.0
     - 770.4
     - 469.7
     - 300.8
   * - 1.5 / 0.01
     - 1055.3
     - 39.3
     - 1015.9
     - 1148.0
     - 184.4
     - 963.6
   * - 1.5 / 0.5
     - 897.0
     - 98.7
     - 798.3
     - 1148.0
     - 309.2
     - 838.8
   * - 1.5 / 1.5
     - 812.9
     - 106.1
     - 706.8
     - 1169.5
     - 414.1
     - 755.5

.. list-table::
   :header-rows: 1

   * - worse hold, GATE / D slew (ns)
     - ug_latp_1, tt
     - dlxtp_1, tt
     - excess, tt
     - ug_latp_1, ss
     - dlxtp_1, ss
     - excess, ss
   * - 0.01 / 0.01
     - -78.0
     - -24.2
     - -53.8
     - -133.5
     - -62.9
     - -70.6
   * - 0.01 / 0.5
     - -190.0
     - -196.2
     - 6.2
     - -306.9
     - -257.7
     - -49.2
   * - 0.01 / 1.5
     - -255.9
     - -282.0
     - 26.0
     - -500.5
     - -481.7
     - -18.8
   * - 0.5 / 0.01
     - -63.3
     - 166.8
     - -230.1
     - -138.0
     - 145.3
     - -283.2
   * - 0.5 / 0.5
     - -253.2
     - -9.1
     - -244.0
     - -342.3
     - -51.7
     - -290.5
   * - 0.5 / 1.5
     - -329.1
     - -159.7
     - -169.4
     - -619.6
     - -273.0
     - -346.6
   * - 1.5 / 0.01
     - 40.4
     - 388.5
     - -348.1
     - -57.4
     - 402.6
     - -460.0
   * - 1.5 / 0.5
     - -138.0
     - 216.6
     - -354.6
     - -251.0
     - 205.6
     - -456.6
   * - 1.5 / 1.5
     - -347.9
     - 20.7
     - -368.6
     - -528.2
     - -14.9
     - -513.3

.. list-table::
   :header-rows: 1

   * - specification figure
     - tt_025C_1v80
     - ss_125C_1v60
     - limit
   * - setup_table_excess_ps
     - 1015.9 (GATE 1.5 ns, D 0.01 ns)
     - 963.6 (GATE 1.5 ns, D 0.01 ns)
     - 50
   * - hold_table_excess_ps
     - 26.0 (GATE 0.01 ns, D 1.5 ns)
     - -18.8 (GATE 0.01 ns, D 1.5 ns)
     - 25

The setup row fails by far at both corners, and the hold row fails at tt by 1.0 ps (design
review DR-21). Our setup grows with GATE's slew, where the kit cell's shrinks, so
the excess is greatest in the slow GATE row. The hold excess at tt lies below one step of
either cell's search at that point (4.8 ps for ours, 5.0 ps for the kit cell's), so the
bench cannot tell it from the limit.

.. list-table::
   :header-rows: 1

   * - corner
     - trials, ug_latp_1
     - trials, dlxtp_1
     - the bench's own time
     - ``/usr/bin/time``, wall
   * - tt_025C_1v80
     - 272
     - 492
     - 186.4 s
     - 190.6 s
   * - ss_125C_1v60
     - 272
     - 513
     - 172.5 s
     - 176.8 s

Our cell's grid takes 7 trials a point. The kit cell's first point takes 14 (12 and the two
probes). Of its 32 points that start from a neighbour, 26 at tt and 29 at ss do not bracket
within 30% of the neighbour and are searched again over the full range, at 14 trials each.
The kit cell's four tables thus took 462 trials at tt and 483 at ss, where a full-range
search of every point would take 440. The neighbours differ by more than 30% along most
rows and columns: the kit cell's setup of D fall at tt is 34, 207 and 410 ps along the first
row, and its hold of D fall -24, 167 and 388 ps down the first column.

Hand checks
===========

Constraints of the kit cell against its Liberty file
----------------------------------------------------

The bench's setup and hold of dlxtp_1 at tt are compared with the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib``, cell dlxtp_1, pin D, tables ``setup_falling`` and
``hold_falling`` at GATE and D transition 0.01 ns. The pass criteria of the kit's
characterisation are not published, and its extraction differs, so we allow 15 ps.

.. list-table::
   :header-rows: 1

   * - dlxtp_1 at tt (ps)
     - bench
     - kit Liberty
     - difference
     - nearest other entry, distance
   * - setup, D rise (rise_constraint)
     - 204.3
     - 194.9
     - 9.5
     - setup D fall, 166.9
   * - setup, D fall (fall_constraint)
     - 34.2
     - 37.4
     - -3.2
     - hold D fall, 60.3
   * - hold, D rise (rise_constraint)
     - -192.8
     - -183.5
     - -9.2
     - hold D fall, 166.7
   * - hold, D fall (fall_constraint)
     - -24.2
     - -26.1
     - 1.9
     - setup D fall, 61.6
   * - pulse width (min_pulse_width)
     - 177.8
     - 177.5
     - 0.3
     - storing 0 (98.7) is 78.8 away
   * - GATE to Q, mean of rise and fall
     - 307.1
     - 291.4
     - +5.4%
     - Q rise 323.2 / 310.4, Q fall 290.9 / 272.5

Each bench value lies within 15 ps of its own entry and at least 60 ps from each of the other
three, so a swapped edge or a swapped setup and hold would fail. A turned sign would miss its
entry by 50 ps or more, and twice the bench's value by 22 ps (hold, D fall) or more. The pulse width is
within 0.3 ps, and the level that the bench reports as the better one would be 79 ps off.
The GATE to Q delay is 5.4% above the kit's table. Its rise and fall are too close to each
other at this grid point for this comparison to tell them apart. The test
``kit-constraints-liberty`` in ``tests/timing.test`` checks the first four rows on the
committed run, and ``kit-pulse-delay-liberty`` the last two.

One grid point of each cell
---------------------------

The same comparison for the kit cell at GATE slew 0.01 ns and D slew 0.5 ns, and for our
cell at GATE slew 0.5 ns and D slew 1.5 ns against the committed
``lib/ugard__tt_025C_1v80.lib``. Of the eight points past 0.01/0.01 ns, the kit's tables and
the bench agree best at the first, within 9.9 ps. At the others the farthest of a point's
four entries is 19 to 83 ps off, most at slow GATE edges.

.. list-table::
   :header-rows: 1

   * - at tt (ps)
     - dlxtp_1, bench
     - kit Liberty
     - ug_latp_1, bench
     - our Liberty
   * - setup, D rise
     - 279.1
     - 279.7
     - 449.1
     - 449.1
   * - setup, D fall
     - 206.6
     - 196.7
     - 590.0
     - 590.0
   * - hold, D rise
     - -266.9
     - -269.6
     - -329.1
     - -329.1
   * - hold, D fall
     - -196.2
     - -186.6
     - -520.5
     - -520.5

The kit cell's values lie within 10 ps of their own entries and at least 73 ps from each
other entry of the point. Our cell's search starts from the Liberty value of the same point,
and each lands on it. One step of that search is 6.2 to 11.1 ps there, and every other entry
lies 140 ps or more away. Twice or the negative of any value misses its own entry by more
than 200 ps. The point with the two slews exchanged has no entry within 58 ps of the kit
cell's values, nor within 30 ps of ours, so a transposed table would fail too. The tests
``kit-grid-liberty`` (15 ps) and ``ug-grid-liberty`` (12 ps) check this on the committed run.

Note that a seeded search returns its seed exactly whenever the edge lies within one step
below it, so our cell's agreement with its Liberty file checks the bench's wiring of each
point, not the Liberty value to better than a step.

Energy against C VDD^2
----------------------

Every net that the supply charges is given a capacitance from the extracted netlist, and a
count of full swings per cycle read from the circuit. The energy per cycle is then

    E = VDD^2 x sum over nets of C_net x swings / 2

because the supply gives C VDD^2 to each rising swing and half the swings are rising. C_net
holds the extracted capacitors of the net, each counted whole on both of its nets, the gate
capacitance of each transistor that it drives (C_ox W L + 2 C_ov W) and the junctions of each
source or drain on it (C_j A + C_jsw (P - W) + C_jswg W). The device values are those of the
kit's 1.8 V models at tt: C_ox 8.32 fF/um^2 (nfet, toxe 4.148 nm) and 8.16 fF/um^2 (pfet_hvt,
toxe 4.23 nm), overlap 0.245 and 0.059 fF/um, junction 1.35 and 0.743 fF/um^2, sidewall 0.037
and 0.092 fF/um, gate-edge sidewall 0.238 and 0.247 fF/um, the junctions at zero bias. Q also
carries the 3.42 fF load. D and GATE are charged by the sources and left out. A wire piece
``NET__x`` of our netlist counts to NET.

.. list-table::
   :header-rows: 1

   * - ug_latp_1 net
     - swings per cycle
     - C (fF)
     - energy (fJ)
   * - gn (GATE inverted)
     - 2
     - 3.59
     - 11.62
   * - dn (D inverted)
     - 1
     - 1.39
     - 2.24
   * - x (storage)
     - 1
     - 6.96
     - 11.27
   * - xb
     - 1
     - 2.70
     - 4.37
   * - y
     - 1
     - 1.33
     - 2.15
   * - Q, with the load
     - 1
     - 1.26 + 3.42
     - 7.59
   * - sum
     -
     -
     - 39.24

.. list-table::
   :header-rows: 1

   * - dlxtp_1 net
     - swings per cycle
     - C (fF)
     - energy (fJ)
   * - a_27_47 (GATE inverted)
     - 2
     - 5.18
     - 16.79
   * - a_193_47 (GATE again)
     - 2
     - 3.28
     - 10.62
   * - a_299_47 (D inverted)
     - 1
     - 3.17
     - 5.13
   * - a_560_47 (storage)
     - 1
     - 4.17
     - 6.75
   * - a_713_21
     - 1
     - 5.80
     - 9.40
   * - Q, with the load
     - 1
     - 1.37 + 3.42
     - 7.76
   * - a_465_47, a_465_369, a_644_413, a_659_47 (stack nodes, taken as one swing)
     - 1
     - 1.63
     - 2.65
   * - sum
     -
     -
     - 59.09

The bench gives 40.05 fJ for our cell (1.02 times the sum) and 59.25 fJ for the kit cell
(1.00 times). The sum leaves out the short-circuit current and the leakage, and takes the
junctions at zero bias, which overstates their charge over a swing. These go opposite ways,
so the close agreement is partly their balance. The test ``energy-cv2`` requires the ratio to
lie within 0.6 to 1.5 for each cell, which twice or half the bench's energy would break.

Runs
====

The figures above are from the two ``signoff sim`` commands under Results, run one after the
other. Each run's folder is ``build/signoff/ugard-ci.sim.timing_ug_latp_1/spec/timing_ug_latp_1/CORNER/``,
and signoff empties it at the next ``signoff sim``. The extraction is that of
``signoff extract signoff/ugard.toml ug_latp_1 sky130_fd_sc_hd__dlxtp_1`` on the same tree,
committed as ``tests/cases/timing/cells.spice``. The kit trial's split of time is from
``rusage all`` after one kit setup trial, in ngspice 45 in pipe mode on the tt run's deck.
