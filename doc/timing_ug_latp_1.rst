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

``signoff sim signoff/ugard.toml timing_ug_latp_1 --corner tt_025C_1v80 --out build/signoff/sim_tt``
and the same with ``--corner ss_125C_1v60 --out build/signoff/sim_ss``, side by side on commit
11e3936 (the redrawn cell). Their outputs are committed as ``tests/cases/timing/tt_025C_1v80.out``
and ``ss_125C_1v60.out``.

.. list-table::
   :header-rows: 1

   * - figure (ps, fJ)
     - ug_latp_1, tt
     - dlxtp_1, tt
     - ug_latp_1, ss
     - dlxtp_1, ss
   * - setup, D rise
     - 179.3
     - 204.3
     - 283.1
     - 333.2
   * - setup, D fall
     - 50.4
     - 34.2
     - 95.1
     - 80.8
   * - hold, D rise
     - -170.0
     - -192.8
     - -263.4
     - -313.5
   * - hold, D fall
     - -36.8
     - -24.2
     - -71.0
     - -62.9
   * - pulse width, storing 1
     - 147.0
     - 177.8
     - 236.4
     - 303.8
   * - pulse width, storing 0
     - 102.9
     - 98.7
     - 183.2
     - 185.1
   * - GATE to Q, Q rise
     - 328.0
     - 323.2
     - 505.7
     - 516.3
   * - GATE to Q, Q fall
     - 346.7
     - 290.9
     - 552.8
     - 488.2
   * - GATE to Q, mean
     - 337.3
     - 307.1
     - 529.2
     - 502.3
   * - energy per cycle
     - 52.71
     - 59.25
     - 42.64
     - 47.70

.. list-table::
   :header-rows: 1

   * - specification figure
     - tt_025C_1v80
     - ss_125C_1v60
     - limit (stretch)
   * - setup_ratio
     - 0.877 (179.3 / 204.3)
     - 0.850 (283.1 / 333.2)
     - 1.25 (1.0)
   * - hold_excess_ps
     - -12.6 (-36.8 less -24.2)
     - -8.1 (-71.0 less -62.9)
     - -500 to 25 (0)
   * - delay_ratio
     - 1.099
     - 1.054
     - 1.25 (1.0)
   * - energy_ratio
     - 0.890
     - 0.894
     - (1.0)
   * - setup_table_excess_ps
     - 33.7
     - -15.0
     - -2000 to 50
   * - hold_table_excess_ps
     - 4.7
     - 14.1
     - -2000 to 25

Every binding row holds at both corners. Of the stretch rows, setup, hold and energy hold,
and the delay row does not (1.10 at tt and 1.05 at ss against 1.0). Our GATE to Q path runs
through both GATE inverters, the input clocked inverter, inv2 and inv4.

Each run took 272 trials for our cell and 492 (tt) or 513 (ss) for the kit cell, and 250.9 s
(tt) and 248.7 s (ss) as the bench prints it, with both runs and a block flow sharing the
machine.

Constraint grid
---------------

The same two runs measure setup and hold of both cells at the nine points of the constraint
grid. The tables give the worse edge of each point (ps) and the excess of ours over the kit
cell's. The single-point figures above are the grid's point at 0.01 / 0.01 ns.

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
     - 179.3
     - 204.3
     - -25.1
     - 283.1
     - 333.2
     - -50.1
   * - 0.01 / 0.5
     - 263.6
     - 279.1
     - -15.5
     - 431.8
     - 470.6
     - -38.8
   * - 0.01 / 1.5
     - 444.0
     - 410.3
     - 33.7
     - 574.7
     - 594.1
     - -19.4
   * - 0.5 / 0.01
     - 80.9
     - 103.1
     - -22.2
     - 173.0
     - 217.0
     - -44.0
   * - 0.5 / 0.5
     - 159.9
     - 173.4
     - -13.5
     - 315.6
     - 352.9
     - -37.2
   * - 0.5 / 1.5
     - 239.1
     - 214.0
     - 25.1
     - 454.6
     - 469.7
     - -15.0
   * - 1.5 / 0.01
     - 9.8
     - 39.3
     - -29.5
     - 127.6
     - 184.4
     - -56.9
   * - 1.5 / 0.5
     - 77.2
     - 98.7
     - -21.5
     - 254.1
     - 309.2
     - -55.1
   * - 1.5 / 1.5
     - 96.3
     - 106.1
     - -9.8
     - 380.9
     - 414.1
     - -33.2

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
     - -36.8
     - -24.2
     - -12.6
     - -71.0
     - -62.9
     - -8.1
   * - 0.01 / 0.5
     - -217.7
     - -196.2
     - -21.5
     - -270.0
     - -257.7
     - -12.3
   * - 0.01 / 1.5
     - -283.3
     - -282.0
     - -1.3
     - -514.6
     - -481.7
     - -32.9
   * - 0.5 / 0.01
     - 160.6
     - 166.8
     - -6.2
     - 142.2
     - 145.3
     - -3.1
   * - 0.5 / 0.5
     - -22.0
     - -9.1
     - -12.9
     - -60.7
     - -51.7
     - -9.0
   * - 0.5 / 1.5
     - -165.2
     - -159.7
     - -5.5
     - -300.5
     - -273.0
     - -27.5
   * - 1.5 / 0.01
     - 393.2
     - 388.5
     - 4.7
     - 416.7
     - 402.6
     - 14.1
   * - 1.5 / 0.5
     - 212.6
     - 216.6
     - -4.1
     - 216.6
     - 205.6
     - 11.0
   * - 1.5 / 1.5
     - 5.2
     - 20.7
     - -15.5
     - -23.3
     - -14.9
     - -8.4

The greatest setup excess is 33.7 ps at tt, at a 0.01 ns GATE edge and a 1.5 ns D edge,
where a slowly falling D must cross invD's switching threshold. The greatest hold excess is
14.1 ps at ss, at a 1.5 ns GATE edge and a 0.01 ns D edge, where the storage closes when
invG1 switches on the GATE ramp. Runs of the same commands on the layout as first drawn,
with invD's pfet at 0.64 um and the GATE inverters' nfets at 0.36 um (a tree that was not
committed), gave 50.6 ps setup excess at tt and 18.8 ps hold excess at ss. invD's pfet and
the GATE inverters' nfets were then widened until both rows held with margin.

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
     - 4.88
     - 15.82
   * - gp (GATE again)
     - 2
     - 3.01
     - 9.75
   * - dn (D inverted)
     - 1
     - 3.69
     - 5.98
   * - x (storage)
     - 1
     - 3.22
     - 5.22
   * - xb
     - 1
     - 5.44
     - 8.81
   * - sn1, sp1, sn2, sp2 (stack nodes, taken as one swing)
     - 1
     - 1.57
     - 2.53
   * - Q, with the load
     - 1
     - 0.98 + 3.42
     - 7.13
   * - sum
     -
     -
     - 55.24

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

The bench gives 52.71 fJ for our cell (0.95 times the sum) and 59.25 fJ for the kit cell
(1.00 times). The sum leaves out the short-circuit current and the leakage, and takes the
junctions at zero bias, which overstates their charge over a swing. These go opposite ways,
so the close agreement is partly their balance. The test ``energy-cv2`` requires the ratio to
lie within 0.6 to 1.5 for each cell, which twice or half the bench's energy would break.

Runs
====

The figures above are from the two ``signoff sim`` commands under Results, run side by side
on commit 11e3936, each with a run folder of its own (``--out``), since two runs may not
share one. Each run's deck, netlist and log are under ``build/signoff/sim_tt/spec/`` and
``build/signoff/sim_ss/spec/``. The netlist of both cells that the runs simulated, Magic's
extraction through ``signoff``, is committed as ``tests/cases/timing/cells.spice``; the two
runs read the same file. The kit trial's split of time earlier in this note is from
``rusage all`` after one kit setup trial, in ngspice 45 in pipe mode on an earlier tt deck.
