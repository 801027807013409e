==========================
Primitives and their sweep
==========================

Release 0.1 is the package's primitives: fingered ``nfet_01v8`` and ``pfet_01v8_hvt`` with
shared diffusion, substrate and well taps, guard rings and li1-met1-met2 via stacks. Each is
a Tcl proc that checks every parameter before it paints and refuses a value it cannot draw
clean, with a message that names the parameter, its value and the limit. The README's table
"The package" gives each proc's parameters, defaults and limits.

We show the primitives clean across their range with a sweep of cases drawn by the procs
themselves and signed off by ``signoff run signoff/pcells.toml``. The project's own check,
``tools/check_pcells``, compares the extracted finger count, W, L and model of every case with
the request. Two deliberate test bugs show that the sign-off catches a broken primitive.

The sweep
=========

``tests/cases/pcell_sweep.tcl`` holds one list of families. Every case is one device with its
own ports D, G and S, tied by a tap beside it or a ring around it (design review DR-3). The
nfets share the substrate as port VSUB. Each pfet has a well of its own, tied to port B. The
reference netlist of a cell is written from the requested parameters (one device a finger,
as Magic extracts them), never from the layout.

.. list-table::
   :header-rows: 1

   * - cell
     - cases
     - devices
     - what it holds
   * - ``sweep_nfet``
     - 64
     - 288
     - w 0.36, 0.42, 1.0, 2.0; l 0.15 and 0.5 (0.175 at w 0.36); 1 to 8 fingers; a p tap
       with its met1 beside each
   * - ``sweep_pfet``
     - 64
     - 288
     - w 0.42, 0.55, 1.0, 2.0; l 0.15 and 0.5; 1 to 8 fingers; an n tap in the device's well
   * - ``sweep_stack``
     - 10
     - 28
     - series stacks with uncontacted regions between the gates, nfet of 2 to 4 fingers and
       pfet of 2 and 3
   * - ``sweep_ring``
     - 24
     - 60
     - nfets in p rings and pfets in n rings, ring widths 0.17, 0.3 and 0.5 um, 1 and 4
       fingers, w 0.42 and 1.0, with the ring's met1 loop
   * - ``sweep_strap``
     - 3
     - 10
     - an nfet (w 1.0, 4 fingers) and a pfet (w 2.0, 2 fingers) strapped on li1 only, and
       the same nfet strapped with metal

In the cases strapped with metal, each source strip goes up to met1 through a via stack and
down to a met1 bus, each drain strip up to met2 through a via stack and on to a met2 bus, and
the gate's li1 runs up to a via stack to met1. ``make pcells`` draws the five cells in one
Magic run and writes their reference netlists.

Sign-off
========

``signoff/pcells.toml`` includes the locked ``signoff/pcells.limits.toml`` (kind analog,
``parasitics = "rc"``, three corners). It runs Magic's full DRC and the kit's KLayout deck,
LVS, extraction with wire and contact resistance, the ``pcell_ion`` bench and the two faults.
On commit b8d05b9, ``signoff run signoff/pcells.toml`` ended in SIGNOFF OPEN:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, all five cells, Magic's full rules and the KLayout deck
   * - lvs
     - pass, all five cells (288, 288, 28, 60 and 10 devices)
   * - pex
     - pass
   * - spec, row ``ion``
     - open: 0.857 at tt_025C_1v80, 0.873 at ss_125C_1v60, 0.845 at ff_n40C_1v95, against at
       least 0.95 (see below)
   * - faults
     - pass, both caught

``tools/check_pcells``, run by ``make test`` on the netlists of ``signoff extract
signoff/pcells.toml``, passed every case of every cell on the same commit.

The on-current row is not met. Magic's extraction of sky130A charges 185 ohm for each licon
on n diffusion and 585 ohm on p diffusion, and a finger of 0.36 to 0.55 um has one licon in
each region. At l = 0.15 every case of ``sweep_nfet`` and ``sweep_pfet`` therefore reads 0.867
to 0.947 at tt, whatever its straps. *On-current bench* gives the figures, and the calculation
that shows the bench able to fail (design review DR-4). The row stays in ``signoff/pending``.

Faults
======

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by (commit b8d05b9)
   * - finger spacing below poly.2
     - ``tests/faults/finger_spacing.patch``: an uncontacted region between two gates is
       0.20 um, not 0.21
     - ``drc:sweep_stack``, 18 poly.2 places in the KLayout deck
   * - a tap that has lost its contact
     - ``tests/faults/tap_no_contact.patch``: the tap primitive paints no licon
     - ``lvs:sweep_nfet``: port VSUB lacks the body of all 64 nfets, whose substrate is tied
       only by their taps

Neither Magic nor the KLayout deck has a rule for a tap without contact (licon.16), so the
fault is judged by LVS, on a cell whose substrate has no other tie. In the sweep, Magic's
latch-up rules see it as well, since each device's only tap is no longer connected: with the
patch applied to a copy of the tree, ``signoff run signoff/pcells.toml --only drc`` failed
``sweep_nfet`` on LU.2 and ``sweep_pfet`` and ``sweep_stack`` on nwell.4 and LU.3. A tap that
is one of several ties within 15 um would pass them. Each fault rebuilds only the sweep
(``make pcells``).

Cases from the random probe
===========================

A probe of the primitives (fixed seed, random calls and calls at the limits, each drawn alone
with a tie beside it) found the first five cases below before this release. Each is now a test
or a sweep case, and each primitive was fixed at the cause. A second probe of this kind, over
all five procs after the fixes (114 calls, signoff's drc and lvs on a configuration outside
the repository), found the sixth. We also found the last two.

.. list-table::
   :header-rows: 1

   * - case
     - fault
     - fix
     - shown by
   * - S1
     - ``scnmos`` and ``scpmoshvt`` are locked in the sky130A tech and Magic paints nothing
       for them, so outside the frame a pfet extracted as ``pfet_01v8`` with no HVTP, and an
       nfet of w 0.36 as ``nfet_01v8`` (diff/tap.2)
     - the fet procs unlock their channel type, and fail if Magic keeps it locked
     - every sweep cell is drawn outside the frame. With the unlock taken out, signoff's lvs
       failed four cells (pfet_01v8 against pfet_01v8_hvt) and drc failed ``sweep_nfet``
       (diff/tap.2, 144 places). lvs passed ``sweep_nfet`` there, although its w 0.36 nfets
       came out as ``nfet_01v8``. ``tools/check_pcells`` failed them on their model.
   * - S2
     - ``ugard::pfet -w 0.42 -well 1``: the well is w + 0.36 tall, under nwell.1 (0.84)
     - a well is grown about its centre to nwell.1
     - ``tests/primitives.test`` (the pfet-well tests), and the w 0.42 pfets of ``sweep_pfet``
   * - S3
     - ``ugard::tap -type n -length 1 -well 1``: the well is 0.53 um across
     - the same growth
     - ``tests/primitives.test`` (tap-well-n, tap-well-n-vertical), and the pfet taps of the
       sweep
   * - S4
     - ``ugard::frame`` left a 0.17 x 0.17 um VPWR li1 piece with no tap and no mcon (li.6)
     - a VPWR li1 segment is laid only with a tap or an mcon, and only when it meets li.6
     - ``tests/primitives.test`` (the frame-vpwr tests); ug_latp_1 is unchanged (signoff's
       ``rebuilt`` compares its LEF)
   * - S5
     - ``-w NaN`` was refused as off the grid; Tcl's own number test also took Inf, hex
       (``0x1``) and blanks, and ``010`` as an integer (Tcl reads it as 8)
     - a parameter must be written as a decimal number
     - ``tests/primitives.test`` (nfet-w-nan, -inf, -hex, -blank, nfet-nf-octal,
       nfet-origin-nan)
   * - S6
     - ``ugard::tap -mcon 1`` laid mcons with no met1 (met1.4, met1.5, met1.6)
     - met1 over the mcons, with its enclosures and least area
     - ``tests/primitives.test`` (the tap-mcon tests); every tap of ``sweep_nfet``, ``sweep_pfet``,
       ``sweep_stack`` and ``sweep_strap`` is drawn with ``-mcon 1``
   * - special nfet length
     - ``sky130_fd_pr__special_nfet_01v8``, the device under w 0.42, has models for l from
       0.15 up to but not including 0.18; ngspice finds no model for l = 0.18 in signoff's
       decks, and the primitive accepted any l
     - an nfet under w 0.42 takes l up to 0.175 (template key ``nfet_special_lmax``)
     - ``tests/primitives.test`` (the nfet-special-l tests); the long special cases of
       ``sweep_nfet`` are l = 0.175
   * - guard ring with too little room
     - a first ``ugard::guard_ring`` put its mcons only along its licon strips, so a ring
       round an inner box of 0.51 um had a met1 loop with no mcon
     - the mcons run along the whole li1 loop, keeping ct.2 at the corners
     - ``tests/ring.test`` (the ring-mcons tests)

Found about signoff
===================

- signoff's LVS merges parallel fingers before it compares sizes, so a device drawn with half
  the fingers at twice the W passes it. In a copy of the tree with sweep_nfet's case 55 drawn
  as 4 fingers of w 4.0 in place of 8 of w 2.0, ``signoff run signoff/pcells.toml --only lvs``
  passed and ``tools/check_pcells`` failed the case on its count and W.
- signoff's LVS took ``nfet_01v8`` of w 0.36 for ``special_nfet_01v8`` (case S1 above).
  ``tools/check_pcells`` compares the model names.
- With a net named ``vdd`` in a bench deck, ngspice 45 wired the ports of a subcircuit of
  about 100 ports or more to the wrong nodes, since signoff's header defines ``.param vdd``.
  The bench names its supply net ``ion_vdd``.
