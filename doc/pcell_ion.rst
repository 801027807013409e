================
On-current bench
================

The specification of the primitive sweep asks that every extracted sweep case, with Magic's
wire and contact resistance, keep at least 0.95 of the on-current of its reference netlist at
the three corners tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95. The bench ``pcell_ion``
measures that ratio. The design review, finding DR-4, asks that the bench be shown able to
fail, by a calculation of the drop in one li1-only case.

Bench
=====

signoff runs ``tclsh benches/pcell_ion.tcl`` once per corner. The bench writes one ngspice
deck in the run folder that includes the corner's header, the extracted netlists of the five
sweep cells and their reference netlists. Each reference is written from the requested
parameters by ``pcell_sweep::reference`` and renamed ``CELL_ref``. Every cell is instantiated
twice, extracted and reference, and every case is biased fully on. One ``.op`` gives every
drain current, read through a zero-volt source on each drain.

.. list-table::
   :header-rows: 1

   * - device
     - D
     - G
     - S
     - body
   * - nfet
     - VDD, through the probe
     - VDD
     - 0
     - VSUB = 0
   * - pfet
     - 0, through the probe
     - 0
     - VDD
     - B<k> = VDD

The ratio of a case is its extracted drain current over its reference drain current. Both
probes read a positive current for a device that conducts.

.. list-table::
   :header-rows: 1

   * - output
     - content
   * - stdout
     - ``worst_ratio = X``, the least ratio over all 165 cases, then ``ratio_<cell>_<k> = X``
       for every case
   * - stderr
     - the worst case, with its parameters
   * - ``ion.tsv``
     - cell, k, kind, w, l, nf, tie, strap, I_ref, I_ext and ratio of every case
   * - ``ion.sp``, ``ion_ref.spice``, ``ion.log``
     - the deck, the renamed references and ngspice's output

The bench does not judge the ratio, signoff does. It exits non-zero, and prints no figure,
when SIGNOFF_HEADER or SIGNOFF_NETLIST is unset, missing, unreadable or empty, when a cell or
one port of a case is missing from the netlist, when the netlist has a port of no case, when
ngspice reports an error or exits non-zero, when the run was at another temperature than
SIGNOFF_TEMP, and when a current is missing, zero, negative, not a number or printed twice.
``tests/pcell_ion.test`` holds a test of each but the exit status, on the inputs under
``tests/cases/pcell_ion/``, without ngspice.

The supply net of the deck is ``ion_vdd``. signoff's header defines ``.param vdd``, and with
a net of the same name ngspice 45 wires the ports of a subcircuit of more than about 100
ports to the wrong nodes. In the first runs of the bench, this left l = 0.5 devices nearly
off, and some extracted currents above their references.

Calculation from the layout
===========================

We take the two li1-only cases of ``sweep_strap`` at tt_025C_1v80. Case 0 is an nfet of
w = 1.0, l = 0.15 and 4 fingers, and case 2 is a pfet of w = 2.0, l = 0.15 and 2 fingers. The
dimensions are those of ``pcell_sweep::draw_case`` and ``ugard::nfet``/``ugard::pfet``.
The values are Magic's for sky130A: li1 12.8 ohm/sq, n+ diffusion 120 ohm/sq, p+ diffusion
197 ohm/sq, 185 ohm for each ndiff licon and 585 ohm for each pdiff licon.

Layout
------

Each source and drain region holds one licon strip, 0.17 um wide and w - 0.12 um long, under
a li1 strip. Each source strip runs on li1 to a bus below the device, and each drain strip to
a bus above it. The buses are li1, 0.17 um wide, 0.35 um clear of the diffusion. The S and D
labels cover the whole bus, and Magic takes the port at the label's centre.

.. list-table::
   :header-rows: 1

   * - quantity
     - nfet, case 0
     - pfet, case 2
   * - regions (left to right)
     - S D S D S
     - S D S
   * - contact strip, licons at 0.34 um pitch
     - 0.88 um, 3
     - 1.88 um, 6
   * - label to strip along the bus
     - S: 0 (middle), 0.86 um (ends); D: 0.43 um
     - S: 0.52 um (left), 0.34 um (right); D: 0.09 um
   * - bus centre to the contact's end
     - 0.495 um
     - 0.495 um
   * - contact centre to gate edge
     - 0.14 um
     - 0.14 um

Resistance from label to device
-------------------------------

The li1 of a path is its length over 0.17 um in squares. A contact strip is fed from one end,
and its licons draw about equal currents, so its li1 adds a mean drop of r0 + r (n - 1)
(2n - 1) / (6n), where r0 is the li1 from the contact's end to the first licon's centre and
r = 25.6 ohm is one licon pitch of li1. That is 21.7 ohm for 3 licons and 45.9 ohm for 6. The
licons of a strip are in parallel. The diffusion from the contact's centre to the gate is
0.14 um over w.

.. list-table::
   :header-rows: 1

   * - term (ohm)
     - nfet
     - pfet
   * - bus, S to each strip
     - 0, 64.8
     - 39.2, 25.6
   * - bus, D to its strip
     - 32.4
     - 6.8
   * - strip, bus to contact
     - 37.3
     - 37.3
   * - li1 along the contact
     - 21.7
     - 45.9
   * - licons of one strip
     - 61.7
     - 97.5
   * - diffusion, per finger
     - 16.8
     - 13.8

A strip in the middle carries two fingers, so its shared terms count twice in each finger's
drop. The table gives the drop of each finger over its own current, as calculated and as Magic's
extracted network gives it. Divided by the number of fingers, these give one source and one
drain resistance for the whole device.

.. list-table::
   :header-rows: 1

   * - path (ohm)
     - nfet, calculated
     - nfet, Magic
     - pfet, calculated
     - pfet, Magic
   * - source, end finger
     - 202.2
     - 194.2
     - 233.6, 220.1
     - 329.0, 315.5
   * - source, inner finger
     - 258.2
     - 242.1
     -
     -
   * - drain, each finger
     - 322.9
     - 306.9
     - 388.7
     - 366.9
   * - Rs, whole device
     - 57.6
     - 54.5
     - 113.4
     - 161.1
   * - Rd, whole device
     - 80.7
     - 76.7
     - 194.3
     - 183.4

The calculated values of the nfet are 4 to 7% above Magic's. The pfet's drain is 6% above
Magic's, and its source is 30% below. Magic puts about 95 ohm more than we do on each pfet
source strip, and the drain strip, of the same length, gets no such term. Both pfet source
strips are end regions, with a gate on one side only. We did not trace the term further.

Drop and expected ratio
-----------------------

At the extracted currents the bench measures, 1.656 mA for the nfet and 0.466 mA for the
pfet, the calculated resistances drop:

.. list-table::
   :header-rows: 1

   * - drop (mV)
     - nfet, calculated
     - nfet, Magic
     - pfet, calculated
     - pfet, Magic
   * - source
     - 95.3
     - 90.3
     - 52.8
     - 75.1
   * - drain
     - 133.7
     - 127.0
     - 90.5
     - 85.5

The drop on the source matters most, since it also lowers VGS. The expected ratio comes from
the reference fingers with Rs and Rd as resistors, in one ngspice run at tt, 25 C and 1.8 V
(the deck is under "Runs"). The rows with twice and half the calculated resistance show what a
factor of 2 in the drop would read.

.. list-table::
   :header-rows: 1

   * - ratio at tt_025C_1v80
     - nfet, case 0
     - pfet, case 2
   * - calculated Rs, Rd
     - 0.862
     - 0.890
   * - Magic's Rs, Rd
     - 0.868
     - 0.857
   * - twice the calculated Rs, Rd
     - 0.758
     - 0.803
   * - half the calculated Rs, Rd
     - 0.925
     - 0.941
   * - the bench, ``ratio_sweep_strap_<k>``
     - 0.8680
     - 0.8566

The bench agrees with the calculated ratio within 0.007 for the nfet and 0.034 for the pfet.
Its lost current (0.132 and 0.143) is 0.95 and 1.30 times the calculated one. A factor of 2
in the drop would move the ratio to the twice or half rows, well outside that. The bench reads
the same ratio as the lumped Magic resistances, within 0.0001, so the lumping holds. The nfet
strapped with metal (case 1) keeps the licons and the diffusion and reads 0.926.

Both li1-only cases fall below 0.95. The li1 of the strips and buses is about half of their
resistance, and the licons and diffusion make up the rest.

Results at the three corners
============================

``signoff run signoff/pcells.toml`` on commit b8abb9e, run by ``make test``. Each corner's
table is ``build/signoff/pcells/spec/pcell_ion/CORNER/ion.tsv``.

.. list-table::
   :header-rows: 1

   * - corner
     - worst_ratio
     - worst case
     - cases under 0.95
     - greatest ratio
   * - tt_025C_1v80
     - 0.8566
     - sweep_strap 2, pfet li1
     - 121 of 165
     - 0.9765
   * - ss_125C_1v60
     - 0.8727
     - sweep_strap 2, pfet li1
     - 87 of 165
     - 0.9822
   * - ff_n40C_1v95
     - 0.8455
     - sweep_strap 0, nfet li1
     - 142 of 165
     - 0.9745

.. list-table::
   :header-rows: 1

   * - cell at tt_025C_1v80
     - under 0.95
     - least ratio
   * - sweep_nfet
     - 51 of 64
     - 0.8848 (case 48, w = 2.0, nf = 1)
   * - sweep_pfet
     - 43 of 64
     - 0.8670 (case 22, w = 0.55, nf = 7)
   * - sweep_ring
     - 24 of 24
     - 0.9074 (case 15)
   * - sweep_stack
     - 0 of 10
     - 0.9531 (case 0)
   * - sweep_strap
     - 3 of 3
     - 0.8566 (case 2)

The sweep does not meet the specification, and ``pcells:spec:ion`` stays in
``signoff/pending``. At l = 0.15, every case of ``sweep_nfet`` and ``sweep_pfet`` reads under
0.95 at tt (0.867 to 0.947), metal straps and all. The licons and the diffusion, which no
strap removes, account for most of it.

- A single nfet finger of w = 1.0 strapped with metal (``sweep_nfet`` case 32) has 82 ohm
  from S and 84 ohm from D in Magic's network. Its three licons make 62 ohm of that and its
  diffusion 17 ohm. It reads 0.947.
- A device of w 0.55 um or less has one licon in each region, 185 ohm (nfet) or 585 ohm
  (pfet). Magic's network gives 235 ohm from S and 240 ohm from D for a single nfet finger of
  w = 0.42 (case 16), and 660 and 665 ohm for the pfet of w = 0.42 (``sweep_pfet`` case 0),
  10 to 15 ohm above the licon and the diffusion alone. These cases read 0.941 and 0.935.
- Where a region lies between two gates, its licons carry two fingers' current, so the
  devices of w up to 1.0 read lower from 3 fingers on (down to 0.867 for the pfet of
  w = 0.55 and 7 fingers).
- A device of w = 2.0 gets the term along its 1.88 um contact strip that the pfet above
  shows. Magic's network gives 97 ohm from S and from D to the single nfet finger of
  ``sweep_nfet`` case 48, where the licons and the diffusion make 39 ohm. That case reads
  0.885.

The long devices (l = 0.5) draw less current and lose less to the same resistance. 34 of the
56 cases of l = 0.5 pass at tt.

The design review records this as DR-20: the kit's model cards already carry a source and
drain resistance fitted to contacted devices, so whether the reference should count the
licons is for the specification's owner.

Runs
====

The bench's figures are from ``signoff run signoff/pcells.toml`` on commit b8abb9e. Before
that commit the bench stopped with ngspice's "could not find a valid modelname" on the
special nfets of l = 0.18, which have no model in signoff's decks; the primitive now takes l
up to 0.175 under w 0.42, and the sweep's long special cases are l = 0.175. No case of
``sweep_strap`` changed.

The calculation's resistances were read from ``build/extracted/sweep_strap.spice``, written
by ``signoff extract signoff/pcells.toml`` on the tree of that commit before its last change
(the taps' met1), which touches no path of a source or drain. Those of ``sweep_nfet`` cases
16, 32 and 48 and ``sweep_pfet`` case 0 are the effective resistance between the port and the
device terminal in each net's resistor network, solved from ``build/extracted/sweep_nfet.spice``
and ``build/extracted/sweep_pfet.spice``.

The expected ratios are from ``ngspice -b strap_calc.sp``, with a ``.spiceinit`` of the lines
signoff writes for its own runs (``set num_threads=1``, ``set ng_nomodcheck``,
``set norefvalue``, ``set numdgt=10``, ``set ngbehavior=hsa``):

.. code-block:: spice

   * sweep_strap cases 0 and 2: reference fingers with lumped source and drain resistance
   .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
   .temp 25
   .subckt n4 d g s
   x0 d g s 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
   x1 s g d 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
   x2 d g s 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
   x3 s g d 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
   .ends
   .subckt p2 d g s b
   x0 d g s b sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
   x1 s g d b sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
   .ends
   vsup sup 0 1.8
   * nfet: none, calculated, Magic, twice and half the calculated
   vn0 sup dn0 0
   xn0 dn0 sup 0 n4
   vn1 sup an1 0
   rd1 an1 dn1 80.7
   xn1 dn1 sup sn1 n4
   rs1 sn1 0 57.6
   vn2 sup an2 0
   rd2 an2 dn2 76.7
   xn2 dn2 sup sn2 n4
   rs2 sn2 0 54.5
   vn3 sup an3 0
   rd3 an3 dn3 161.4
   xn3 dn3 sup sn3 n4
   rs3 sn3 0 115.2
   vn4 sup an4 0
   rd4 an4 dn4 40.35
   xn4 dn4 sup sn4 n4
   rs4 sn4 0 28.8
   * pfet: none, calculated, Magic, twice and half the calculated
   vp0 dp0 0 0
   xp0 dp0 0 sup sup p2
   vp1 ap1 0 0
   rd5 dp1 ap1 194.3
   xp1 dp1 0 sp1 sup p2
   rs5 sup sp1 113.4
   vp2 ap2 0 0
   rd6 dp2 ap2 183.4
   xp2 dp2 0 sp2 sup p2
   rs6 sup sp2 161.1
   vp3 ap3 0 0
   rd7 dp3 ap3 388.6
   xp3 dp3 0 sp3 sup p2
   rs7 sup sp3 226.8
   vp4 ap4 0 0
   rd8 dp4 ap4 97.15
   xp4 dp4 0 sp4 sup p2
   rs8 sup sp4 56.7
   .control
   op
   print i(vn0) i(vn1)/i(vn0) i(vn2)/i(vn0) i(vn3)/i(vn0) i(vn4)/i(vn0)
   print i(vp0) i(vp1)/i(vp0) i(vp2)/i(vp0) i(vp3)/i(vp0) i(vp4)/i(vp0)
   .endc
   .end
