=========
ug_latp_1
=========

ug_latp_1 is a positive-level D latch. Q follows D while GATE is high and holds while GATE
is low. The starting point is the latch with feedback of *VLSI Design* (M. Michael Vai),
section 5.3. Both the input and the feedback are clocked inverters into the storage node X,
and GATE is buffered twice inside the cell, so that no clocked device and no storage node
sees the raw GATE (design review DR-21). Q is an inverter of XB, outside the loop.

Circuit (18 transistors, L = 0.15 um)
=====================================

.. list-table::
   :header-rows: 1

   * - stage
     - function
     - nfet W
     - pfet W
   * - invG1
     - GN = !GATE
     - 0.42
     - 0.55
   * - invG2
     - GP = !GN
     - 0.42
     - 0.55
   * - invD
     - DN = !D
     - 0.42
     - 0.69
   * - input clocked inverter
     - X = !DN while GATE is high; nfet clock GP, pfet clock GN
     - 0.42, 0.42
     - 0.59, 0.59
   * - inv2
     - XB = !X
     - 0.42
     - 0.59
   * - feedback clocked inverter
     - X = !XB while GATE is low; nfet clock GN, pfet clock GP
     - 0.42, 0.42
     - 0.59, 0.59
   * - inv4
     - Q = !XB
     - 0.42
     - 0.69

The pfets are ``sky130_fd_pr__pfet_01v8_hvt`` and the nfets ``sky130_fd_pr__nfet_01v8``. In
each clocked inverter the clock device sits next to X and the data device next to the
supply. Every nfet has the same width, so that two inverters can share a contacted region
without the 0.325 um region that a width step needs (poly.7 of 0.25 um past the wider gate
and poly.4 of 0.075 um to the narrower one).

The widths were set on the extracted netlist against the constraint grid. The worst setup
point at tt is a slow falling D at a fast GATE edge, set by invD's switching threshold, and
the worst hold point at ss is a falling D at a slow GATE edge, set by how early invG1 switches
on the GATE ramp. A wider invD pfet moves the first down and the second up, and wider invG
nfets move the second down, so invD's pfet and both invG nfets are where the two meet. The
input inverter on D also delays the data path, which buys negative hold, as in the kit's
sky130_fd_sc_hd__dlxtp_1.

The schematic (``ug_latp_1.sch``) is the LVS reference. xschem writes its netlist in LVS mode
into ``build/netlist/ug_latp_1.spice``.

Layout (``ug_latp_1.tcl``)
==========================

The cell is seven ``ugard_dbl`` sites, 3.22 x 5.44 um. Nine gates must fit in two n rows, and
each half's p+ tap column takes part of its n row: 0.585 um at the side edge of the lower
row, which leaves 2.5 um, and 0.71 um between the two strips of the upper row, which leaves
two parts of 1.12 um. Both clocked inverters sharing X with inv2 on their supply region take
2.26 um (2.45 um as drawn), and each inverter pair takes 1.11 um, so the lower half holds the
stack and the upper half the pairs.

::

    bottom n row:  [tap] VGND MNI sn1 MNC1 X MNC2 sn2 MNF VGND MN2 XB
    bottom p row:        VPWR MPF sp2 MPC2 X MPC1 sp1 MPI VPWR MP2 XB
    top p row:           GN MPG1 VPWR MPG2 GP         DN MPD VPWR MP4 Q
    top n row:           GN MNG1 VGND MNG2 GP  [tap]  DN MND VGND MN4 Q

- The p row of the stack is in the mirror order of its n row. The two gate columns beside
  X then each carry one clock straight through n and p (MNC1 and MPC2 on GP, MNC2 and MPC1
  on GN), and they run on as poly across VPWR into the top half, where GN turns onto
  invG2's gate and GP ends on a contact in the VPWR gap. A poly contact beside X would sit
  0.045 um from X's li1 (li.3 asks 0.17), so these columns take no contact in the gap.
- The stack's end columns carry DN on one device and XB on the other. One met1 jumper each
  joins them across X's li1: XB on track 1.53 to MPF's gate, DN on track 2.21 to MNI's
  gate.
- X joins its n and p drains on li1 and runs on to inv2's gate. XB joins its drains at the
  right end and crosses VPWR on li1 onto inv4's gate column. DN comes down from invD's p
  drain on li1 to a contact on MPI's gate column in the VPWR gap, where the DN jumper
  starts.
- The p+ taps sit in site 0 of the bottom half and in site 3 of the top half, between the
  two pairs (``ugard::frame -upper_ptaps``). Four crossings (x = 1.23 to 1.40 GP, 1.65 to
  1.82 GN, 2.02 to 2.29 DN and 2.77 to 3.01 XB) leave one n+ tap segment under VPWR, from
  x = 0.505 to 1.0 um.
- Sources reach VGND and VPWR on li1. MPI and MP2's VPWR region lies between two crossings,
  so it has an mcon of its own to the rail.

Apart from the rails, the cell's met1 is the two jumpers and their mcons, all in the bottom
half. They block the tracks at y = 1.53 and 2.21 um and leave 10 of the 16 tracks free with
the supply counted, 4 in the bottom row and 6 in the top row (``tools/routability`` in
``make block``). dlxtp_1 leaves 4 of its 8.

The pins are on li1. Each pin holds a whole hd li1 track crossing, a 0.17 um square where a
router can land an mcon (``tests/views.test``).

.. list-table::
   :header-rows: 1

   * - pin
     - crossing (x, y)
   * - GATE
     - (0.23, 3.23)
   * - D
     - (2.53, 4.25)
   * - Q
     - (2.99, 4.25)

Area
====

.. list-table::
   :header-rows: 1

   * - view
     - area
     - against sky130_fd_sc_hd__dlxtp_1 (15.0144 um2)
   * - LEF size, 3.22 x 5.44 um (``tools/check_area``, run by ``make test``)
     - 17.5168 um2
     - 1.167 times, against a limit of 1.25 times (18.768 um2)
   * - signoff's lvs figure ``ug_latp_1.area_um2``
     - 17.517 um2
     - the same
   * - signoff's spec row ``ug_latp_1_area`` (bounding box of every layer)
     - 21.312 um2
     - see below

The figures are from ``signoff run signoff/ugard.toml`` and ``make test`` on commit 11e3936,
the same as on commit 6b70bc2 before the redraw.

The spec row's measure takes in the n-well's 0.19 um past each side and the rails' 0.24 um
past the top and bottom. The limit is stated against the kit cell's LEF-size area, so that
row stays open in ``signoff/pending`` as a ``tool:`` row, and the LEF-size check stands in.
The stretch row (no larger than dlxtp_1, 15.0144 um2) is not met, because the cell is one site
wider than that. The width goes as follows, row by row:

- Each half spends about one site on its in-cell p+ tap, which the kit's cells leave to tap
  cells in the row: 0.585 um at the side edge in the lower half, and 0.71 um between the two
  inverter pairs in the upper half (0.27 um of difftap.3 on each side of a 0.17 um tap).
- The lower n row holds the nine-gate packing's larger part, both clocked inverters sharing
  X with inv2 on their supply region (2.26 um of diffusion, 2.45 um with the room that MNF's
  gate contact needs beside inv2's gate).
- The upper n row holds the two inverter pairs (1.11 um each).
- The p rows follow the n rows, with the stack's p row in mirror order.

At 6 sites (2.76 um) each n row would keep 2.175 um beside its tap, and the two rows together
4.35 um, less than the 4.75 um that the nine gates need in these two strips, so the stretch
row would need a denser circuit or the kit's practice of taps outside the cell.

Timing
======

The characteriser writes ug_latp_1 into ``lib/ugard__tt_025C_1v80.lib`` and
``lib/ugard__ss_125C_1v60.lib`` (a ``latch`` group, as the kit writes its latches), and its
``specify`` block into ``verilog/ug_latp_1.v``. *The characteriser* gives the tables and a few
of their entries. *Timing bench of ug_latp_1* compares the cell with
sky130_fd_sc_hd__dlxtp_1 in one ngspice session, at one point and over the constraint grid.
On commit 11e3936:

.. list-table::
   :header-rows: 1

   * - figure
     - ug_latp_1, tt
     - dlxtp_1, tt
     - ug_latp_1, ss
     - dlxtp_1, ss
   * - setup, worse data edge
     - 179.3 ps
     - 204.3 ps
     - 283.1 ps
     - 333.2 ps
   * - hold, worse data edge
     - -36.8 ps
     - -24.2 ps
     - -71.0 ps
     - -62.9 ps
   * - GATE to Q, mean of rise and fall (0.053 ns, 3.4 fF)
     - 337.3 ps
     - 307.1 ps
     - 529.2 ps
     - 502.3 ps
   * - energy per cycle, Q toggling
     - 52.71 fJ
     - 59.25 fJ
     - 42.64 fJ
     - 47.70 fJ
   * - greatest setup excess over the 3 x 3 grid (limit 50 ps)
     - 33.7 ps
     -
     - -15.0 ps
     -
   * - greatest hold excess over the 3 x 3 grid (limit 25 ps)
     - 4.7 ps
     -
     - 14.1 ps
     -

Every binding timing row of the specification is met at both CI corners, the two grid rows
included. Of the stretch rows, setup (ratio 0.877 at tt, 0.850 at ss), hold (excess -12.6
and -8.1 ps) and energy (ratio 0.890 and 0.894) are met, and the delay row is not (ratio
1.098 at tt and 1.054 at ss, against 1.0). Our netlist carries wire resistance and the kit
cell's capacitance only.

Sign-off
========

In ``.ci/run`` on a fresh clone of commit 6b9f1e2, with HOME empty, ``make test`` passed its
671 tests and ``signoff run signoff/ugard.toml`` ended in SIGNOFF OPEN. These checks passed
for ug_latp_1:

- lock
- drc, with Magic's full rules and the kit's KLayout deck
- lvs
- pex
- lef
- abutment, side by side and above and below the locked kit cells, in every flip
- original
- routed, on cgreg with the redrawn cell
- logic, liberty and arcs, at both CI corners
- rebuilt, of the LEF, Liberty and Verilog views
- faults: ``swap_d_gate`` (D and GATE swapped in the schematic and the layout) fails logic,
  and ``no_pdn_hooks`` fails the rail test

Every spec row of ug_latp_1 passed at both CI corners but the area row, which stays open in
``signoff/pending`` as the ``tool:`` row above.
