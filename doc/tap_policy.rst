==========
Tap policy
==========

Every ugard cell ties its own wells, with guard taps drawn by the tap primitive
(``ugard::tap``, placed by ``ugard::frame``). The p+ taps are short columns at both VGND
edges, in sites that each cell names and counts in its width. A strip along the whole rail
would leave no room for an nfet (design review DR-18). The n+ taps are segments under VPWR
between the crossings. In ug_latp_1 as redrawn (commit 11e3936) the p+ columns sit in site 0
of the lower half and site 3 of the upper half, and one n+ segment runs from x = 0.505 to
1.0 um. The distances and currents below were measured on the layout of commit 3313be3 (p+
columns in site 0 of both halves, n+ segment from x = 1.975 to 2.715 um) and have not been
measured again on the redrawn cell.

The hd rows around our cells keep the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 for the kit cells
in them. The flow's tapcell step places it at the kit's distance, as OpenROAD-flow-scripts'
sky130hd platform does (``tapcell -distance 14 -tapcell_master
sky130_fd_sc_hd__tapvpwrvgnd_1``). Our cells are not tap cells to the flow (LEF class CORE),
so a kit cell never counts on our taps.

Why in-cell taps
================

*VLSI Design* (M. Michael Vai), section 4.11, names two levers against latch-up. The first is
low well and substrate resistance (R_w and R_b), so that an injected current cannot build the
base-emitter drop that turns on the parasitic pnp or npn. The second is distance between n
and p diffusions, which lowers the bipolar gains. The sheet resistance is fixed by the
process, so the main handle a cell layout has on R_w and R_b is the distance from each device
to its tap.

We do not claim anything from the second lever. Our cells keep the hd well geometry (n-well
from 1.305 um above each VGND line), and the closest n and p diffusions were 0.60 um apart in
both ug_latp_1 of commit 3313be3 (inv4) and sky130_fd_sc_hd__dlxtp_1 (measured on both GDS
with KLayout's separation check).

Section 4.11 gives no value for the drop. We take 0.6 V, as the plan does in section 6. That
is below the "about 0.7 V" that *VLSI Design*, section 6.8, gives for a conducting
base-emitter junction, so the currents below are on the safe side.

Sheet resistance
================

.. list-table::
   :header-rows: 1

   * - layer
     - R_s (ohm/sq)
     - source
   * - p-well and substrate
     - 4400
     - the kit's Magic tech file, extract section, ``resist (pwell,isosub)/well 4400000``
       (milliohm per square), the same in every extract variant
   * - n-well
     - 1700
     - the kit's ngspice models, typical resistor corner, parameter ``rnw`` (1240 to 2160
       across the four other resistor corners)
   * - n-well
     - 950
     - the kit's Magic tech file, extract section, ``resist (nwell)/well 950000`` (550 and
       1350 in its low and high variants)

We use 1700 ohm/sq for the n-well, the larger of the two typical figures. The kit's isolated
p-well resistor (``sky130_fd_pr__res_iso_pw``, 3816 ohm/sq in the models) sits in deep n-well
and is not the substrate our nfets stand in.

Farthest device from a tap
==========================

We read the rectangles of ug_latp_1 from its GDS, built by ``make views`` on commit 3313be3.
An nfet diffusion is ``diff`` (65/20) outside ``nwell`` (64/20), and a pfet diffusion is
``diff`` inside it. A p+ tap is ``tap`` (65/44) outside the n-well, and an n+ tap is ``tap``
inside it. A KLayout Python script samples every diffusion on a 5 nm grid and takes, for each
point, the Euclidean distance to the nearest tap of the matching type. The table gives the
largest. The Magic measure of LU.2 and LU.3 (the larger of dx and dy from the tap's licon
centre) is given beside it.

.. list-table::
   :header-rows: 1

   * - path
     - tap (x0, y0, x1, y1, um)
     - farthest diffusion point (um)
     - distance to tap edge (um)
     - Magic's measure (um)
   * - nfet to p+ tap (inv4's nfet, top half)
     - 0.145, 4.690, 0.315, 5.120
     - (3.075, 4.555)
     - 2.763
     - 2.845
   * - pfet to n+ tap (invG1's pfet, bottom half)
     - 1.975, 2.635, 2.715, 2.805
     - (0.585, 1.805)
     - 1.619
     - 1.760

The kit's Magic tech file (DRC section) bounds both at 15.0 um (LU.2 for n diffusion to a p+
tap, LU.3 for p diffusion to an n+ tap), and signoff's ``tap_distance_um`` is 15 um for
sky130. Magic's full rules (``drc style drc(full)``, Magic 8.3.629) report these counts on
each cell alone:

.. list-table::
   :header-rows: 1

   * - cell, alone
     - LU.2 areas
     - LU.3 areas
     - other errors
   * - ug_latp_1 (GDS of commit 3313be3)
     - 0
     - 0
     - none
   * - sky130_fd_sc_hd__dlxtp_1 (the kit's mag view)
     - 13
     - 13
     - 1 (nwell.4)
   * - sky130_fd_sc_hd__tapvpwrvgnd_1 (the kit's mag view)
     - 0
     - 0
     - none

The kit's latch has no tap of its own and is legal only with a tap cell at most 15 um away.

Current to reach 0.6 V
======================

A current I injected at the farthest diffusion flows to the tap through the well or the
substrate. We lump that path into one resistor R = R_s L / W and find the current that drops
0.6 V across it (I = 0.6 V / R). The assumptions are:

- L is the distance from the table above for our cell, and 15 um (the LU limit) for the hd
  cell.
- W is the well band the current flows along. The p-well band runs from the VGND line to the
  n-well edge, 1.305 um in both ug_latp_1 and the hd row (the kit's GDS). The n-well band is
  2.83 um (y = 1.305 to 4.135), which our cell holds alone and a pair of hd rows shares
  under VPWR. A lone hd row's n-well is 1.605 um, so this favours the hd cell.
- Where L is close to W, as in our cell, the current crowds into a tap that is shorter than
  the band (the p+ column is 0.43 um, the n+ segment 0.74 um). A second row for our cell
  takes the tap's length as W, a pessimistic bound.
- The path is lateral and lumped. The deep substrate under the p-well and the vertical
  resistance are not modelled, and neither are the taps' licon and li1.

.. list-table::
   :header-rows: 1

   * - path
     - R_s (ohm/sq)
     - L (um)
     - W (um)
     - R (kohm)
     - I at 0.6 V (uA)
   * - ug_latp_1, substrate (R_b)
     - 4400
     - 2.763
     - 1.305
     - 9.32
     - 64.4
   * - ug_latp_1, substrate, W = p+ tap length
     - 4400
     - 2.763
     - 0.43
     - 28.3
     - 21.2
   * - hd cell 15 um from its tap, substrate (R_b)
     - 4400
     - 15
     - 1.305
     - 50.6
     - 11.9
   * - ug_latp_1, n-well (R_w)
     - 1700
     - 1.619
     - 2.83
     - 0.97
     - 617
   * - ug_latp_1, n-well, W = n+ tap length
     - 1700
     - 1.619
     - 0.74
     - 3.72
     - 161
   * - hd cell 15 um from its tap, n-well (R_w)
     - 1700
     - 15
     - 2.83
     - 9.01
     - 66.6

Both cells stand on the same sheet resistance, so the ratio is the ratio of distances. An
injected current must be 5.4 times larger in the substrate and 9.3 times larger in the
n-well to turn on a parasitic transistor in ug_latp_1 than in an hd cell at the 15 um limit.
Even the pessimistic rows for our cell (21.2 uA and 161 uA) stay above the hd figures
(11.9 uA and 66.6 uA). With the n-well at 2160 ohm/sq (the highest resistor corner) the
n-well currents fall to 486 uA and 52.4 uA, and the ratio holds.

The hd cell is made safe by its row, through tap cells the flow must place. ug_latp_1 is safe
alone and passes LU.2 and LU.3 alone, whatever is placed beside it, because every figure above
uses only the cell's own taps and its own wells.

What this does not cover
========================

- No latch-up trigger is simulated. There are no bipolar models, gains or holding current
  here, and no stated injection (an output overshoot, a supply step) to compare against. The
  note compares thresholds only.
- The deep substrate and the vertical paths are not modelled. They lower R_b for both cells
  alike.
- Temperature is not covered. R_s rises and the base-emitter drop falls as the die heats,
  which lowers every current in the table.
- The taps a block needs for its kit cells are signoff's check on the routed block
  (``tap_distance_um``), not this note's.

Runs
====

The geometry and DRC figures are from commit 3313be3. The scripts live in
``build/taphelper/``, outside the repository, and were run from the repository root:

::

    make views
    $PYTHON_EXE build/taphelper/tap_distance.py build/gds/ug_latp_1.gds ug_latp_1
    $PYTHON_EXE build/taphelper/np_spacing.py build/gds/ug_latp_1.gds ug_latp_1
    $PYTHON_EXE build/taphelper/np_spacing.py \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
        sky130_fd_sc_hd__dlxtp_1
    HOME=$PWD/build/taphelper/home magic -dnull -noconsole \
        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/taphelper/lu.tcl

The Magic script loads each cell, sets ``drc style drc(full)``, runs ``drc check`` and
``drc catchup`` and counts the areas of ``drc listall why`` by rule. The distances can be
checked from the rectangles in the table above, and the currents from R = R_s L / W.
