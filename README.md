# ugard

ugard is a standard-cell library for SKY130 and an open Tcl package for Magic 8.3 with the
sky130A tech file. The package draws the primitives a cell designer keeps redrawing
(fingered `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` with shared
diffusion, substrate and well taps, guard rings, li1-met1-met2 via stacks and the
double-height cell frame), and the library builds double-height latches and integrated clock
gates from them.

Built so far: the template and frame (`ugard_dbl` site, 0.46 x 5.44 um), the primitives of
release 0.1 with their sweep, the characteriser, and `ug_latp_1`, a positive-level D
latch (18 transistors, 7 sites, GATE buffered twice inside, clocked inverters at the storage node) with its schematic, layout, LEF, Liberty at the two CI
corners and Verilog with a `specify` block, timed beside `sky130_fd_sc_hd__dlxtp_1`, and the
block `cgreg`, which OpenROAD-flow-scripts places and routes with ug_latp_1 among the kit's hd
cells. What the brief asks for and is not built or not met yet is listed, a row each, in
`signoff/pending`.

## The two commands

    make          # builds the library's views under build/: LVS netlists, GDS, LEF, the primitive
                  # sweep, and the Liberty and Verilog of the CI corners
    make test     # `make`, the project's tests, the block, then both sign-off runs

`make test` prints the wall and CPU time of each stage. CI runs `.ci/run`, which installs what
it uses, runs `make test` and prints `signoff/pending`. `make bench-char` characterises each
cell at each CI corner alone and prints its CPU seconds; `make update-views` copies the rebuilt
LEF, Liberty and Verilog views over the committed ones. `make block` runs `blocks/cgreg`
through OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) into
`build/blocks/cgreg/`, with the rail test after the floorplan and on the routed block;
`make block-rails` runs only the floorplan and the rail test.

## Tools the project needs

- `signoff`, the machine's sign-off command. `make test` runs
  `signoff run signoff/ugard.toml` (the library) and `signoff run signoff/pcells.toml` (the
  primitive sweep). The last line of each run is the verdict: only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every item that fails is listed in `signoff/pending`; `make test`
  fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
- OpenROAD-flow-scripts under `$FLOW_HOME` with its sky130hd platform, used where it lies, and
  OpenROAD and KLayout, for the block.
- Magic 8.3, xschem 3.4, netgen and ngspice, and the sky130A kit under `$PDK_ROOT`
  (default `/opt/pdk`), as on the project's machines; OpenSTA (`sta`), Yosys and Icarus
  Verilog, which the tests use to read the written Liberty and Verilog and to simulate the
  block's RTL; `tclsh` 8.6 with tcltest and tcllib, GNU make, GNU time and GNU patch, which
  `.ci/run` installs.

## The package

`lappend auto_path .../tcl` then `package require ugard`, in Magic with the sky130A tech
loaded, or in tclsh, where the procs record their rectangles in `ugard::shapes` instead of
painting. Lengths are in um on the 0.005 um grid. Every proc checks every parameter before it
paints and fails with a message that names the parameter, its value and the limit; none
clamps. Each returns a dict with `bbox` and `terminals` (rectangles in Magic internal units,
0.005 um).

| proc | parameters (default) | draws | returns besides bbox, terminals |
|---|---|---|---|
| `ugard::nfet`, `ugard::pfet` | `-w` (required; nfet 0.36 to 20, pfet 0.42 to 20), `-l` (0.15, to 20), `-nf` (1, to 64), `-origin` ({0 0}, the diffusion's lower-left corner), `-sd` (all `c`: a `c` or `n` per region, contacted or not), `-gate` (none, top, bottom: a poly bar with its contact), `-area` (standardc, none), `-inset` ({0.06 0.06}: contacts from the strip's bottom and top), pfet `-well` (1) | one diffusion strip of nf fingers with shared regions; nfet under 0.42 um is `sky130_fd_pr__special_nfet_01v8` (l at most 0.175: its models stop short of 0.18); pfet is `pfet_01v8_hvt`; the pfet's well is difftap.8 round the diffusion and at least nwell.1 | `device` (model, w, l, nf); terminals `sd0`..`sdN`, `g0`.., `gate` |
| `ugard::tap` | `-type` (p, n), `-length` (from 0.415), `-origin`, `-dir` (h, v), `-pitch` (0.34), `-mcon` (0), `-well` (0; n taps) | a licon.1-wide tap strip with licons, li1 and optional mcons; an n tap's well at least nwell.1 | `contacts`, `mcons`; terminals `li1`, `diff` |
| `ugard::guard_ring` | `-type` (p, n), `-inner` ({x0 y0 x1 y1}, the box the ring surrounds, 0.51 to 200 a side), `-width` (0.17, to 2.0), `-met1` (1) | a closed ring of tap diffusion with licon strips stopping licon.2 short of the inner corners, a li1 loop and a met1 loop with mcons; an n ring has an n-well under all it surrounds | `contacts`, `mcons`; terminals `li1`, `met1`, `outer` |
| `ugard::via_stack` | `-box` (the li1 to land on), `-to` (met1, met2), `-rows`, `-cols` (0: as many as fit) | mcons with met1 (m1.4, m1.5, at least m1.6), and for met2 via1 areas with met2 (via.4a, via.5a, m2.4, m2.5, at least m2.6) | `mcons` {rows cols}, `vias`; terminals `met1`, `met2` |
| `ugard::frame` | cell, width in sites (4 to 64), crossings (li1 x-extents across VPWR), `-ptaps` ({0}: the sites of the p+ tap columns), `-upper_ptaps` (the upper half's sites; default those of `-ptaps`) | the double-height frame: rails, well, implant hints, n+ tap segments between the crossings, p+ tap columns in each half, ports VGND and VPWR | width, height, crossings, ntaps, ptaps, upper_ptaps |
| `ugard::r`, `ugard::pcon`, `ugard::mcon` | a layer and a rectangle; a centre and an axis (`pcon` takes a second axis for its li1, by default the first) | a wiring rectangle; a poly contact; an mcon with its met1 | the rectangle that other wiring joins |

Every number of the frame is in `tcl/ugard/template.tcl` (`ugard::t KEY`), and every rule value
the procs use is in `tcl/ugard/rules.tcl` under its SkyWater rule name (`ugard::rule NAME`).

## The primitive sweep

`tests/cases/pcell_sweep.tcl` holds one list of cases, grouped into five sweep cells:

| cell | cases |
|---|---|
| `sweep_nfet` | nfet, w 0.36, 0.42, 1.0, 2.0; l 0.15 and 0.5 (0.175 for the special nfet); 1 to 8 fingers; a p tap beside each |
| `sweep_pfet` | pfet, w 0.42, 0.55, 1.0, 2.0; l 0.15 and 0.5; 1 to 8 fingers; an n tap in each device's own well |
| `sweep_stack` | series stacks (uncontacted regions between the gates), nfet of 2 to 4 and pfet of 2 and 3 fingers |
| `sweep_ring` | nfet in p rings and pfet in n rings, three ring widths, 1 and 4 fingers |
| `sweep_strap` | a wide device strapped on li1 only, beside one strapped with metal |

Each case has its own ports D, G and S; sources run on met1 through via stacks to a bus, drains
on met2. `make pcells` draws every sweep cell in one Magic run (`tcl/build_sweep.tcl`) and
writes each reference netlist from the requested parameters (`tcl/write_sweep_netlists.tcl`).
`signoff/pcells.toml` signs them off: DRC, LVS, and the `pcell_ion` bench. `tools/check_pcells`
compares each extracted case's finger count, W, L and model with the request.

## Scripts

Each runs from the repository root; `make` runs them as the flow needs.

| script | usage | does |
|---|---|---|
| `tcl/build_cell.tcl` | `UGARD_CELL=CELL magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/build_cell.tcl` | draws `cells/CELL/CELL.tcl` and writes `build/gds/CELL.gds` and `build/lef/CELL.lef`; any error ends Magic with status 1 (the cell comes only from UGARD_CELL, since Magic's argv holds its whole command line) |
| `tcl/build_sweep.tcl` | `magic -dnull -noconsole -rcfile ... tcl/build_sweep.tcl` | draws every sweep cell into `build/pcells/gds/` |
| `tcl/write_sweep_netlists.tcl` | `tclsh tcl/write_sweep_netlists.tcl DIR` | writes each sweep cell's reference netlist |
| `tcl/write_site_lef.tcl` | `tclsh tcl/write_site_lef.tcl FILE` | writes the LEF of the site `ugard_dbl` from the template |
| `char/main.tcl` | `tclsh char/main.tcl CELL CORNER` | characterises a cell at a corner of `signoff/corners-ci.toml` (or `-cold`) from `build/extracted/CELL.spice`, in one ngspice session, into `build/char/CORNER/CELL.dict` |
| `char/write_lib.tcl` | `tclsh char/write_lib.tcl CORNER OUT.lib DICT ...` | writes the Liberty library of a corner from the cells' results |
| `char/write_verilog.tcl` | `tclsh char/write_verilog.tcl CELL LIB OUT.v` | writes a cell's Verilog model, its `specify` block read from the Liberty file |
| `benches/timing.tcl` | run by signoff: `tclsh benches/timing.tcl CELL KITCELL` | setup, hold and pulse width by bisection, clock-to-output delay and energy per cycle of the cell and its kit cell, in one ngspice session |
| `blocks/check_rails.tcl` | in OpenROAD: `source blocks/check_rails.tcl; ugard_rails::check` | each placed instance's supply pins against the met1 special-wire rails: every port on a rail of its own net and on no other supply net's rail; prints a line per bad pin and fails, else prints the count of pins and rails |
| `blocks/rails_of_odb.tcl` | `RAILS_ODB=FILE.odb openroad -no_init -exit blocks/rails_of_odb.tcl` | reads a database and runs the rail test on it |
| `tools/routability` | `tools/routability --netlist V --route-log LOG --cell CELL --lef LEF ... [--macro NAME ...]` | the cell's instances, pins and nets in a routed netlist, the detailed router's iterations and violations, and each macro's met1 blockage and free met1 tracks |
| `tools/stage` | `tools/stage NAME COMMAND ...` | runs a stage and prints its wall and CPU time (user and system, with children); exits with the command's status |
| `tools/check_area` | `tools/check_area CELL ...` | each cell's LEF size against its `CELL_area` row; stands in for signoff's area row (`signoff/pending`); exits 1 if a cell is over |
| `tools/check_pcells` | `tools/check_pcells [DIR]` | each sweep case's extracted finger count, W, L and model against the request, from `DIR/CELL.spice` (default `build/extracted`); exits 1 on any difference or unreadable netlist |
| `tests/all.tcl` | `tclsh tests/all.tcl` | runs every `tests/*.test` in a tclsh of its own; a skipped test counts as failed; the last line, `ugard: N passed, N failed`, also goes to `build/tests/summary.txt` |

## Layout of the repository

    tcl/ugard/        the package: template.tcl (every number of the frame), rules.tcl (rule
                      values by SkyWater rule name), base.tcl (parameter checks, painting),
                      fet.tcl, tap.tcl, ring.tcl, via.tcl, wire.tcl, frame.tcl, corners.tcl
                      (corner supplies read from the kit's Liberty files), area.tcl
    tcl/              build_cell.tcl (Magic: one cell to GDS and LEF), build_sweep.tcl,
                      write_sweep_netlists.tcl, write_site_lef.tcl
    cells/CELL/       CELL.sch and CELL.sym (xschem), CELL.tcl (its layout script)
    char/             the characteriser: settings.tcl (grid, thresholds, pass rules), cells.tcl,
                      session.tcl (ngspice in pipe mode), wave.tcl, rules.tcl, search.tcl,
                      bench.tcl, latch.tcl (the trials), liberty.tcl, libread.tcl, verilog.tcl,
                      hash.tcl, main.tcl
    benches/          the bench commands signoff runs (pcell_ion.tcl, timing.tcl)
    blocks/           cgreg/ (RTL, constraints, config.mk and the PDN hooks for
                      OpenROAD-flow-scripts), check_rails.tcl and rails_of_odb.tcl (the rail test)
    lef/ lib/ verilog/  committed views, each compared with a rebuild by signoff's `rebuilt`
    signoff/          ugard.toml, pcells.toml, rebuilt-ci.toml; the locked specification
                      (ugard.limits.toml, pcells.limits.toml, corners-ci.toml, corners-cold.toml);
                      pending
    tests/            tcltest files (*.test) run by tests/all.tcl; cases/ holds their inputs and
                      the sweep's list; faults/ the deliberate test bugs that signoff plants
    tools/            stage (times a stage), check_area, check_pcells, routability
    doc/              the design review table, the budget, the cell and primitive notes
    build/            everything built; never committed

