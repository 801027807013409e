=============
Design review
=============

This is the project's review table. It holds every finding of the design review of the plan
(DR-1 to DR-14), of the second review (DR-15 to DR-19) and of the third (DR-20 to DR-29), with
its failing case, its severity, the fix or the reason for none, and what shows the fix holds.
The second review was done by reading the plan and the specification, with nothing simulated.
The third measured what had landed (the characteriser on the kit cell's own netlist, the whole
constraint grid of ug_latp_1 beside dlxtp_1's, the routability report of cgreg and a random
probe of the primitives), and then read the changed plan. The cases of both came to the
project as issues. Where no test or run shows a fix yet, the row names the step of the plan
that will (the plan, section 12) and the row of ``signoff/pending`` that keeps it open. Runs
are named by command and commit.

A finding is blocking when it would let a broken cell or a false pass through sign-off, major
when it breaks a budget or a step of the flow, and minor otherwise. A fix is shown when a run
or test shows it, in part when only some of it is shown, in work while its step is being built,
and not built before that step starts. DR-12 changed the order of work, so it is kept rather
than shown.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 6 24

   * - finding
     - failing case
     - severity
     - fix
     - status
     - shown by
   * - DR-1, runt rule blind to an idle-high gate
     - ug_icgn_1 (GCLK = CLK | !latched GATE) idles high. With its latch bypassed, a GATE edge
       in CLK's low phase dips GCLK from VDD, and a rule that counts only rises from 0 and
       short high pulses reports no runts.
     - blocking
     - Runts are judged against the gate's idle level, read from its Liberty
       ``clock_gating_integrated_cell``. SCE is swept too on test-enable gates, and
       ug_icgn_1 gets a latch-bypass fault of its own.
     - not built
     - The plan, section 12, step 5 (ug_icgp_1 with the glitch bench and the bypass fault)
       and step 8 (ug_icgn_1 and its bypass fault). Pending ``brief:bench:glitch`` and
       ``brief:fault:icg_latch_bypass``.
   * - DR-2, bisection with a flip-flop's pass rule, unbracketed searches unseen
     - In ug_latp_1's setup search Q follows D before GATE closes, so every trial fails and
       the end of the range goes into the Liberty file. In an ICG's setup with GATE low GCLK
       must stand, yet a near-full runt passed, and signoff's ``arcs`` then fails the arc.
     - major
     - The pass rule depends on the output. A switching output may be pushed out by at most
       10%, and a standing one may move by at most 10% of VDD. Each search simulates both
       ends first and fails the cell when they do not bracket.
     - in part
     - ``char/rules.tcl`` and ``char/search.tcl``, with ``tests/char.test``: each rule just
       past its limit both ways, searches that pass or fail at both ends or run the wrong
       way round, and a window of failure on the passing side found by the search's two
       probes (a narrower window can pass between them). In ``.ci/run`` on commit a43fc72,
       signoff's ``arcs`` finds every setup, hold and pulse width of ug_latp_1 working at the
       stated value and disturbed 30% short of it, at both CI corners. The ICG's rule comes
       with ug_icgp_1 (pending ``brief:cell:ug_icgp_1``).
   * - DR-3, sweep cases alone could never pass
     - A device with no body tie fails LU.2 (nfet) or nwell.4 and LU.3 (pfet), and its
       floating body fails LVS. About 64 sweep cases would fail for good and block
       release 0.1.
     - major
     - Every sweep case carries its body tie, a tap beside it or a ring around it. The
       tap-fault case is one whose only tie is the tap.
     - shown
     - ``signoff run signoff/pcells.toml`` on commit b8abb9e: drc and lvs pass on all five sweep
       cells (165 cases, 674 devices), each case tied by its own tap or ring
       (*Primitives and their sweep*).
   * - DR-4, on-current bench could not fail
     - signoff's default extraction has capacitance only, so the on-current ratio is 1.000
       for every case. A wide 8-finger device strapped on li1 only loses a few percent to
       li1 resistance and still passes.
     - blocking
     - ``parasitics = "rc"`` is locked in ``pcells.limits.toml``. One li1-only wide case is
       compared with a calculation of its li1 drop.
     - shown
     - The li1-only nfet of ``sweep_strap`` reads 0.868 at tt against 0.862 from the
       calculated drop, and the li1-only pfet 0.857 against 0.890 (*On-current bench*). The
       bench fails: the row is open on commit b8abb9e, and DR-20 gives why.
   * - DR-5, cold variant broke wherever it met CI
     - The kit has no tt -40 C Liberty file to read that corner's supply from. In CI,
       ``[[rebuilt]]`` compared five committed Liberty files with two built ones, the
       datasheets needed -40 C figures, and a cold-only pending row stood stale.
     - major
     - The template names each corner's supply file. ``[[rebuilt]]`` is listed per variant,
       ``make cold`` builds the datasheets and the worst-over-temperature tables, each
       Liberty file records the hash of its netlist, and cold-only rows are keyed
       ``ugard-cold:``.
     - in part
     - The template holds the supply file of each of the five corners (``corner_supply``).
       ``tests/corners.test`` checks every corner of both locked corner files against the kit
       Liberty file it names, and its reader fails on missing and garbled files (32 tests,
       passing on commit 6b70bc2). ``[[rebuilt]]`` is now listed per variant
       (``signoff/rebuilt-ci.toml``), and each Liberty file records the hash of its netlist
       and of the characteriser's inputs, which ``tests/hash.test`` compares with the tree
       (commit a43fc72). Still to come with the cold corners are ``rebuilt-cold.toml`` and
       the ``ugard-cold:`` rows. Pending ``brief:corners:cold``.
   * - DR-6, no way across the middle rail
     - The first latch needs three nets to cross y = 2.72. The met1 VPWR rail blocks met1, a
       full-length n+ tap's li1 blocks li1, and poly over the n+ tap forms a varactor
       (poly.5).
     - major
     - ``ugard::frame`` takes the cell's crossings as li1 extents and lays the VPWR li1 and
       n+ tap in segments between them. The least segment is the template's
       ``ntap_least_segment``, clear of the sides by ``ntap_side_keepout``. The plan's
       crossing pitch is not in the template, because crossings are extents, not tracks.
     - shown
     - The run on commit 6b70bc2. ug_latp_1 crosses three nets (GATE as poly, GN on a lane
       over the tap column, X along the VPWR line). It passes drc (Magic's full rules and
       the kit's KLayout deck) and lvs in ``signoff run signoff/ugard.toml``.
       ``tests/primitives.test`` covers crossings near the sides, crossings too narrow,
       nested crossings, and crossings that leave no room for a tap.
   * - DR-7, kit cells above and below need edges the template did not fix
     - Kit ndiff comes to 0.235 um from the VGND line and kit implants reach past it, while
       the kit's tap cell keeps its p+ tap 0.32 um in. A p+ strip of ours under VGND breaks
       difftap or implant rules against a kit cell above or below.
     - major
     - The template holds the edge keep-out (``ptap_y0``, ``ndiff_y0``, and
       ``kit_edge_implant`` for the implants). The frame writes the implant bands as Magic
       mask hints laid as the kit's cells lay them. The locked ``library.abuts`` names the
       kit cells that signoff meets above and below.
     - shown
     - The run of ``signoff run signoff/ugard.toml`` on commit 6b70bc2, where signoff's
       ``abutment`` passes. It places ug_latp_1
       beside, above and below the locked ``library.abuts`` cells (tapvpwrvgnd_1, inv_1,
       nand2_1, dfxtp_1, dlxtp_1) in every flip, and beside itself. Two abutment faults
       found on the way led to the fix as built, a 0.19 um nsdm step at a four-cell corner and an nsdm
       neck against the kit tap cell's psdm around VPWR. ``tests/template.test`` checks the
       hint bands for overlap and for symmetry about y = 2.72.
   * - DR-8, characterisation budget about seven times too low
     - ug_latp_1 at one corner needs about 620 CPU-s of characterisation, not the 90 s
       planned. Copies of the cell in one deck do not help, since 36 copies cost 1.65 times
       as much per transistor as one.
     - major
     - Trials run in sequence in one session, with short transients and bisections seeded
       from the neighbouring point. The target is 150 CPU-s a cell and corner, measured by
       ``make bench-char``, with 5x5 delay grids if 7x7 does not fit.
     - shown
     - ``make bench-char`` on commit 141ccf5 gave 84.6 CPU-s for ug_latp_1 at tt_025C_1v80 and
       83.9 at ss_125C_1v60 (590 and 597 trials), with 7x7 delay grids, so the grid stays
       7x7. The budget note holds the figures.
   * - DR-9, the same bisections ran three times
     - The timing bench ran in ``make`` for the datasheets and again under signoff at each
       corner, after the characteriser had already searched the same constraints.
     - major
     - Benches run only under signoff, and the datasheets read signoff's
       ``spec/values.csv``. Our cell's searches start from its Liberty value plus and minus
       30%, in at most 5 steps.
     - shown
     - ``timing_ug_latp_1`` runs only under signoff. Its searches of our cell start from
       the committed Liberty value plus and minus 30% in 5 steps, and the bench fails when
       that range does not bracket (``tests/timing.test``). The datasheets that will read
       ``spec/values.csv`` come with release 0.3 (pending ``brief:views:datasheets``).
   * - DR-10, faults ran last, in copies, with broad rebuilds
     - signoff runs faults after every other check, each in a copy of the project with the
       cores divided. A fault built with ``make`` re-characterised its cell at two corners
       and re-routed the block, about 140 CPU-min in all.
     - major
     - Each fault has a narrow build and names its item. The PDN fault is a ``command``
       fault that stops after PDN and runs the flow's rail test.
     - in part
     - The two faults of ``signoff/pcells.toml`` rebuild only the sweep (``make pcells``) and
       name ``drc:sweep_stack`` and ``lvs:sweep_nfet``; both were caught on commit b8abb9e in
       12 s. ``swap_d_gate`` rebuilds only ug_latp_1's netlist and layout and names
       ``logic``; it was caught in 5 s by ``signoff run signoff/ugard.toml`` on the tree of
       commit a43fc72. ``no_pdn_hooks`` is a ``command`` fault: ``make block-rails`` runs the
       floorplan alone and the rail test, and is caught in seconds (*The routed block
       cgreg*, Rail test). The faults of the ICGs come with their steps.
   * - DR-11, the register file as a block brings a fast corner and function checks
     - A signed-off block needs a fast corner with min RC, whose ff Liberty file only
       ``make cold`` writes. Its coverage, mutants and gate simulation add 15 to 60 CPU-min.
     - major
     - The block's fast corner takes the committed ff Liberty file, guarded by the netlist
       hash. The block is several issues with its own budget line, measured before it joins
       CI.
     - not built
     - Release 0.3 (the plan, section 12, step 8). Pending ``brief:block:regfile``.
   * - DR-12, a block routed before any Liberty existed
     - OpenROAD-flow-scripts reads ``ADDITIONAL_LIBS`` in synthesis and timing, so the block
       could not run before the characteriser. The first and last steps also held three and
       ten issues.
     - major
     - The characteriser comes before the block, and release 0.3 is an issue per cell, view
       or block.
     - kept
     - The plan, section 12, steps 3 and 4. The characteriser landed first (commit
       3313be3), and the block reads its Liberty file through ``ADDITIONAL_LIBS``
       (*The routed block cgreg*).
   * - DR-13, CI on a 2-core machine past CI's hard limit
     - On the first plan's own figures the full library needs 275 to 335 minutes on 2 cores,
       against CI's hard limit of 120.
     - major
     - Each stage has a CPU-minute budget, under 200 in total, and ``make test`` prints what
       it uses. Each step measures its work on 2 cores (``taskset -c 0,1``).
     - shown
     - ``make test`` prints each stage's wall and CPU time (``tools/stage``). *Budget*,
       section "Runs", records ``.ci/run`` on commit 9d54ff1 on 8 cores and under
       ``taskset -c 0,1``: 404 s and 408 s wall, 12.2 and 10.1 CPU-minutes, with the
       characteriser, the timing bench and the routed block in it.
   * - DR-14, the resizer could swap a cell for its kit twin
     - ug_latp_1 and sky130_fd_sc_hd__dlxtp_1 have the same function and pins. If the
       resizer swaps one for the other, the block no longer uses every row cell and
       ``[routed]`` fails.
     - major
     - The kit's twins (``dl*``, ``sdlclkp*``) go on ``DONT_USE_CELLS`` in the block flow.
     - shown
     - ``blocks/cgreg/config.mk`` puts ug_latp_1 and the twins on ``DONT_USE_CELLS``. The
       routed block keeps its 16 ug_latp_1, and signoff's ``routed`` finds the cell used as
       now drawn (*The routed block cgreg*, Results).
   * - DR-15, pass rule for a switching output accepted a pulse cut short
     - In ug_icgp_1's hold search GATE falls just after CLK rises. GCLK rises on time and
       falls about 200 ps later when the latch resolves low, yet the rule passed it, so the
       hold search settles on a value that permits runt clocks (a latch's Q can likewise switch and fall back after GATE closes).
     - blocking
     - The output must also keep its new value, GCLK as a full pulse until CLK's opposite
       edge and Q until 2 ns after the latch closes. The characteriser and ``timing_CELL``
       use the same rule.
     - in part
     - ``char::rules::switching`` serves the characteriser and ``timing_ug_latp_1``; the
       test ``switch-falls-back`` of ``tests/char.test`` fails a Q that reaches the new
       value and falls back. On ug_latp_1's extracted netlist at tt (commit 141ccf5), a
       setup trial with D rising 110 ps before GATE falls (both edges 10 ps) gives a Q that
       crosses 50% after 124.6 ps, within 10% of the 127.1 ps reference, and then falls
       back. A rule without the keep clause would pass it. With the clause the setup is
       120.2 ps. GCLK's rule comes with ug_icgp_1 (pending ``brief:case:keeps_new_value``).
   * - DR-16, no recovery or removal for reset and set latches
     - RESET_B of ug_latrn_1 released 20 ps before GATE falls leaves the latch closing on 0
       or hanging between levels, though setup and hold are met. Without recovery and removal
       in the Liberty file, timing analysis reports nothing (ug_latsn_1 likewise with SET_B).
     - blocking
     - Recovery and removal of RESET_B and SET_B against GATE's closing edge, and their least
       active pulse, are characterised and written to the Liberty file and the Verilog
       ``specify`` block.
     - not built
     - The plan, section 12, step 6 (ug_latrn_1) and step 8 (ug_latsn_1). Pending
       ``brief:cell:ug_latrn_1``, ``brief:cell:ug_latsn_1`` and
       ``brief:case:recovery_removal``.
   * - DR-17, glitch bench set no CLK slew
     - With a 1.5 ns CLK fall, ug_icgp_1's latch opens while the AND still takes CLK as
       high, so a legal GATE rise mid-phase glitches GCLK. A bench with a 50 ps edge prints
       runts = 0 (ug_icgn_1 mirrors it on a slow rise).
     - blocking
     - The sweep runs at the fastest and the slowest CLK slew of the Liberty tables with the
       lightest GCLK load, and prints the total runts over all runs.
     - not built
     - The plan, section 12, step 5 (the glitch bench with ug_icgp_1). Pending
       ``brief:bench:glitch`` and ``brief:case:glitch_slow_clk``.
   * - DR-18, no room for an nfet above a VGND p+ tap strip
     - Stacking the least dimensions from the VGND edge (keep-out, contacted p+ tap,
       difftap.3, nfet, difftap.9) needs 1.46 um, but the n-well starts at 1.305 um. That
       leaves 0.205 um for a 0.36 um nfet in both halves.
     - major
     - p+ taps are short columns at the VGND edges, in sites that each cell names
       (``ugard::frame -ptaps``) and counts in its width, joined to the rail by li1. The
       template's ``ptap_*`` keys place them.
     - shown
     - The run of ``signoff run signoff/ugard.toml`` on commit 6b70bc2. ug_latp_1 is drawn
       so (its site 0) and passes signoff's drc, lvs and abutment. ``tests/primitives.test`` covers ``-ptaps``.
   * - DR-19, cold Liberty files could go stale unseen
     - A corrected hold rule in the characteriser lengthens hold times, but CI rebuilds only
       its two corners and every netlist hash in ff_n40C_1v95 still matches. The register
       file's fast-corner timing then keeps the old, optimistic holds.
     - blocking
     - Each Liberty file records a second hash, of the characteriser's sources, settings and
       model files, and CI fails when either hash differs.
     - in part
     - Each Liberty file records ``ugard_netlist_sha256`` and ``ugard_inputs_sha256`` per
       cell (``char/hash.tcl``). ``tests/hash.test`` fails on any committed ``lib/*.lib``
       whose hashes the tree does not give, and shows a changed netlist and a changed
       setting, each in a copy, reported as stale. The cold files will be checked by the same
       test once ``make cold`` writes them (pending ``brief:corners:cold``).
   * - DR-20, the on-current row cannot be met with one licon a region
     - Magic's extraction of sky130A charges 185 ohm for each licon on n diffusion and 585 ohm
       on p diffusion. A finger of 0.36 to 0.55 um has one licon in each region, and a region
       between two gates carries two fingers' current, so at l = 0.15 every case of
       ``sweep_nfet`` and ``sweep_pfet`` reads 0.867 to 0.947 at tt, whatever its straps.
       The row asks for 0.95.
     - blocking
     - None yet. Two contact columns a region would halve the licon resistance at about
       0.34 um more a region, and still leave narrow multi-finger pfets under 0.95 by our
       estimate. The kit's model cards already hold a source and drain resistance (rdsw, 66
       ohm um for the first nfet bin at tt), fitted to contacted devices, so the reference
       may count the contacts once already. The specification's owner must say which
       measure the row means.
     - open
     - ``pcells:spec:ion`` in ``signoff/pending``, with the figures of commit b8abb9e
       (*On-current bench*).
   * - DR-21, one bench point hid a setup table that loses to the kit's
     - ug_latp_1 drove its input t-gate's nfet and its feedback t-gate's pfet from the raw
       GATE, so a 1.5 ns GATE edge closed the storage over its whole ramp. Its committed tt
       Liberty gave a worse-edge setup of 1.055, 0.897 and 0.813 ns across the D slews at
       that GATE slew, where dlxtp_1's is 0.047, 0.127 and 0.156 ns. The bench's one point
       passed.
     - blocking
     - ``timing_CELL`` compares both cells at the nine points of the constraint grid, bounded
       by the locked rows CELL_setup_table (50 ps) and CELL_hold_table (25 ps). Every cell
       buffers its clock input inside, so that no transmission gate and no storage node sees
       the raw clock.
     - shown
     - The grid bench and its tests (``tests/timing.test``, the hand checks
       ``kit-grid-liberty`` and ``ug-grid-liberty``) landed in commit 7fcb071, whose run gave
       the old cell's excess: 1015.9 ps setup at tt and 963.6 ps at ss, 26.0 ps hold at tt.
       ug_latp_1 redrawn in commit 11e3936 buffers GATE twice and feeds only GN and GP to
       its clocked inverters. The runs of ``signoff sim`` on that commit give a greatest
       setup excess of 33.7 ps at tt and -15.0 ps at ss, and a greatest hold excess of 4.7
       and 14.1 ps (*Timing bench of ug_latp_1*, Constraint grid), and both rows left
       ``signoff/pending``.
   * - DR-22, met1 straps inside a cell leave the router no met1 track across it
     - ug_latp_1 joined its n and p drains by six vertical met1 straps, which block 17.9% of
       its area in met1 (dlxtp_1: 4.7%) and every horizontal met1 track away from its rails,
       0 of 16 free with the supply counted, where dlxtp_1 leaves 4 of 8.
     - major
     - Wiring inside a cell is poly and li1, with short horizontal met1 jumpers only where the
       cell still leaves as many free met1 tracks per row as its kit twin (DR-27).
       ``tools/routability`` reports each macro's free tracks beside the kit cell's.
     - shown
     - ``tools/routability`` in ``make block`` on commit 11e3936: the redrawn ug_latp_1 has
       0.85 um2 of met1 (4.9% of the cell) and leaves 10 of its 16 tracks free with the
       supply counted, 4 in each row at least (*cgreg*, Routability).
   * - DR-23, an nfet of w 0.415 is returned as special_nfet_01v8 and extracted as nfet_01v8
     - ``ugard::nfet -w 0.415`` returns model special_nfet_01v8, but Magic extracts
       sky130_fd_pr__nfet_01v8 w=0.415, and signoff's LVS takes the two models as one.
     - blocking
     - The nfet's model boundary follows what Magic extracts, with a sweep case at 0.415 whose
       extracted model is checked.
     - not built
     - ``brief:case:nfet_model_boundary`` in ``signoff/pending``.
   * - DR-24, a gate contact and via stacks on every terminal break met1.2
     - ``ugard::nfet -w 1.0 -nf 2 -gate top`` with ``ugard::via_stack`` on every terminal
       leaves the gate stack's met1 0.125 um from the others (met1.2 asks 0.14).
     - minor
     - The fet places its gate contact so that stacks on every terminal are clean, or
       ``via_stack`` refuses a box that would break spacing; a sweep case covers it.
     - not built
     - ``brief:case:gate_stack_spacing`` in ``signoff/pending``.
   * - DR-25, the frame and the wiring procs take garbled numbers
     - ``ugard::frame C 010 {}`` draws 8 sites, ``0x5`` draws 5, ``{{NaN 0.7}}`` ends in a
       bare Tcl error, and ``ugard::r foo 0 0 1 1`` paints nothing without an error.
     - minor
     - The frame and ``r``, ``pcon``, ``mcon`` read every number with the package's own
       number check and fail with the proc, parameter, value and limit.
     - not built
     - ``brief:case:garbled_numbers`` in ``signoff/pending``.
   * - DR-26, a negative-edge gate cannot meet grid rows against a positive-edge twin
     - ug_icgn_1's latch closes on CLK falling and dlclkp_1's on CLK rising. A buffer only
       shifts the internal edge, so the sum of worse setup and worse hold is set by the edge
       direction: 373 against 133 ps for dlxtp_1 and dlxtn_1 at a 1.5 ns clock edge.
     - major
     - ug_icgn_1 has no grid rows. Its one-point rows are unchanged.
     - shown
     - The locked limits file, copied in commit 7fcb071, holds grid rows for every cell but
       ug_icgn_1 and says why in its header.
   * - DR-27, a buffered clock, li1-only wiring and the area bound may not fit together
     - 8 sites (20.02 um2) break ug_latp_1's area bound of 18.768 um2, so the redrawn latch
       has 7 sites, 12 half-row sites once the tap columns are taken out, as many as
       dlxtp_1's. An inverter's li1 drain join leaves no li1 track over it in a half row.
     - major
     - Met1 inside a cell is allowed where the cell still leaves at least as many free
       horizontal met1 tracks per row as its kit twin (dlxtp_1 leaves 4 of 8), and vertical
       straps are avoided.
     - shown
     - ug_latp_1 of commit 11e3936 fits 18 transistors in 7 sites with two horizontal met1
       jumpers in its lower row and leaves 4 free tracks in that row and 6 in the upper
       (*ug_latp_1*, Layout). The upper half's p+ tap column moved between the two inverter
       pairs (``ugard::frame -upper_ptaps``).
   * - DR-28, the nine-point bench costs about 94 s a cell and corner
     - Eight more points with four searches each add about 224 seeded trials for our cell
       and 384 for the kit's, so ten cells at two corners would cost 31 to 42 CPU-minutes
       against the 30 CPU-minute line for all benches.
     - major
     - The kit cell's grid searches are seeded from the neighbouring point, as ours are, and
       the bench's cost per cell and corner is recorded with the projection for ten cells.
     - in part
     - Seeding landed in commit 7fcb071 (``tests/timing.test``). *Budget*, Timing bench with
       the constraint grid, measures commit 7fcb071: 272 trials for ug_latp_1 and 492 to 513
       for dlxtp_1 a corner, 352 CPU-s a cell at both corners, and 58.6 CPU-minutes for ten
       cells. The projection is over the line. Most of the kit cell's seeded searches miss
       their bracket and search the full range again, and the kit cell is simulated again in
       every cell's bench, so the line is still open.
   * - DR-29, the lock change turns CI red until the project follows it
     - Once the new limits are in the shared lock, signoff's ``lock`` fails on every
       submission that has not copied them, the grid rows then fail until the bench prints
       them, and the redraw breaks the context of ``swap_d_gate.patch``.
     - major
     - The lock copy, the bench's grid figures and the pending rows they need land in one
       commit, and the patch is rebuilt with the redrawn cell.
     - shown
     - Commit 7fcb071 holds the lock copy, the grid figures and the two pending rows, and
       ``signoff run signoff/ugard.toml`` on it ends in SIGNOFF OPEN with the lock passing.
       Commit 11e3936 rebuilds ``swap_d_gate.patch`` for the redrawn schematic and layout,
       and signoff's ``faults`` check catches it in ``.ci/run`` on that commit.

Found while building the first cell
===================================

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - what was done
   * - signoff's spec row ``ug_latp_1_area`` measures the bounding box of every layer
       (21.312 um2 for 7 sites). The limit is stated in LEF-size area, and signoff's own lvs
       figure is 17.517 um2.
     - A ``tool:`` row in ``signoff/pending``. ``tools/check_area`` checks the LEF size
       against the locked limit and stands in. It has its own tests (``tests/area.test``)
       and is run by ``make test``.
   * - signoff's Magic crashes (exit -11) with HOME unset, and our own Magic stops at
       start-up without a HOME.
     - The build gives Magic a HOME of its own under ``build/``. ``.ci/run`` gives an unset
       or empty HOME a fresh folder.
   * - A frame of 3 sites could never hold an n+ tap clear of both sides. The frame painted
       before refusing, nested crossings were not merged, and the build driver read Magic's
       whole command line as the cell name.
     - Each was fixed, with its test in ``tests/primitives.test`` or ``tests/build.test``.
   * - The 16-transistor latch (two clock inverters) could not be routed in 7 sites.
       Split-gate t-gates need pads at two levels, and a neighbour's pad at 0.43 um pitch
       cannot fit.
     - The latch takes GATE and GN directly (14 transistors). GATE crosses the middle as one
       poly column.

Found while building the primitives
===================================

*Primitives and their sweep* gives each case with its test. In short:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - what was done
   * - The fet procs painted ``scnmos`` and ``scpmoshvt``, which the sky130A tech keeps
       locked, so outside the frame a pfet came out as ``pfet_01v8`` with no HVTP (probe case
       S1).
     - The procs unlock the type and fail if it stays locked. Every sweep cell is drawn
       outside the frame.
   * - A pfet well under nwell.1 for w under 0.48, an n tap's well 0.53 um across, a floating
       VPWR li1 stub in the frame under li.6, and NaN, Inf, hex and blank numbers taken as
       lengths (S2 to S5). ``ugard::tap -mcon 1`` laid no met1 (a second probe).
     - Each fixed at the cause, with its test in ``tests/primitives.test``.
   * - ``special_nfet_01v8`` has no model at l = 0.18 in signoff's decks, and the fet
       primitive took any l.
     - An nfet under w 0.42 takes l up to 0.175.
   * - signoff's LVS merges parallel fingers before it compares W, and took ``nfet_01v8`` of
       w 0.36 for ``special_nfet_01v8``.
     - ``tools/check_pcells`` compares each case's finger count, W, L and model with the
       request, and fails on either.
   * - A bench deck with a net named ``vdd`` had ngspice wire the ports of a large subcircuit
       to the wrong nodes, since signoff's header defines ``.param vdd``.
     - The ``pcell_ion`` bench names its supply ``ion_vdd``. Later benches must do the same.

Found while building the characteriser
======================================

*The characteriser* and *Timing bench of ug_latp_1* give the details.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - what was done
   * - ngspice in pipe mode echoes each command after its prompt, so a marker sent with
       ``echo`` is seen twice, and many of its errors go to stderr only.
     - The session takes the marker only on a line of its own and reads the new part of
       stderr after each marker. ``tests/char.test`` shows an unknown command failing.
   * - ``ngspice -n`` skips the run folder's ``.spiceinit`` too, so ``wr_singlescale`` and
       ``num_threads`` were not set.
     - ngspice starts without ``-n`` in a folder with its own ``.spiceinit``, which it then
       reads instead of one in HOME.
   * - With ngspice's default gmin (1e-12 S) the leakage read 36 to 47 pW a state at tt,
       where signoff's operating point at gmin 1e-15 gives 7 to 18 pW.
     - The leakage trial runs at gmin 1e-15. The Liberty values now lie within 2% of
       signoff's figures at that gmin (7.01 against 6.93 pW at worst, commit a43fc72).
   * - At a 1.5 ns GATE edge the 14-transistor cell's setup was about half the edge, about
       1 ns at tt.
     - DR-21 buffers GATE inside the cell. The committed tt table gives 0.010 to 0.096 ns
       there for D rise.
   * - With each leakage state held 12 ns, the redrawn ug_latp_1's Liberty read 1.9 to 4.4 nW
       in three states, where signoff's operating points give 8 and 91 pW, and ``arcs``
       failed (``.ci/run`` on commit 11e3936). A clocked inverter's stack node left floating
       by a state settles over tens of microseconds at gmin 1e-15.
     - Each leakage state is held 200 us. The Liberty values then lie within 1% of signoff's
       figures at gmin 1e-15 (8.11 against 8.04 pW at tt and 91.06 against 91.06 pW at ss,
       state !D&GATE&!Q).
   * - ``signoff extract`` gives our cell wire resistance and the kit cell capacitance only,
       so the timing bench compares unlike netlists, in the kit cell's favour.
     - Stated in *Timing bench of ug_latp_1*. Every row of ug_latp_1 is met all the same.

Found while routing the first block
===================================

*The routed block cgreg* gives the details.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - finding
     - what was done
   * - After PDN only the tap cells are placed, so a rail test there sees no ug_latp_1.
     - The rail test runs after the floorplan, where the measured fault shows on the hd tap
       cells, and again on the routed block, where every cell is placed.
   * - ug_latp_1's VPWR has met1 stubs that only touch the rail's edge, so a rule that asks
       every shape of a supply pin to lie on a rail fails a good floorplan.
     - The rule is per port: each port of a supply pin has a shape on a rail of its own net,
       and no shape on another supply net's rail.
   * - ug_latp_1's met1 straps take 17.9% of the cell's area in met1, against 4.7% in
       dlxtp_1, and leave no met1 track that crosses the cell away from its rails.
     - The block routes clean all the same. Moving straps to li1 is a layout change of its
       own, not made here.
   * - cgreg's clock gates took registered we and waddr, opening a word one cycle late: a
       one-cycle write stored the next cycle's data.
     - They take them unregistered; ``tests/cgreg.test`` checks 32 reads, and catches the old
       RTL as a planted bug.
