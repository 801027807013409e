# ugard

ugard is a standard-cell library for SKY130 and an open Tcl package for Magic 8.3 with the
sky130A tech file. The package draws the primitives a cell designer keeps redrawing
(fingered `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` with shared
diffusion, substrate and well taps, the double-height cell frame), and the library builds
double-height latches and integrated clock gates from them.

Built so far: the template and frame (`ugard_dbl` site, 0.46 x 5.44 um), the primitives a
latch needs, and `ug_latp_1`, a positive-level t-gate D latch (14 transistors, 7 sites) with
its schematic, layout, LEF and behavioural Verilog. What the brief asks for and is not built
or not met yet is listed, a row each, in `signoff/pending`.

## The two commands

    make          # builds the library's views under build/: LVS netlists, GDS, LEF
    make test     # the project's tests, then `make`, then the library's sign-off

`make test` prints the wall and CPU time of each stage. CI runs `.ci/run`, which installs what
it uses, runs `make test` and prints `signoff/pending`.

## Tools the project needs

- `signoff`, the machine's sign-off command. `make test` runs
  `signoff run signoff/ugard.toml`. The last line of that run is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every item that fails is listed in
  `signoff/pending`; `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
- Magic 8.3, xschem 3.4, netgen and ngspice, and the sky130A kit under `$PDK_ROOT`
  (default `/opt/pdk`), as on the project's machines; `tclsh` 8.6 with tcltest, GNU make and
  GNU time, which `.ci/run` installs.

## Layout of the repository

    tcl/ugard/        the package: template.tcl (every number of the frame), rules.tcl (rule
                      values by SkyWater rule name), fet.tcl, tap.tcl, wire.tcl, frame.tcl,
                      corners.tcl (corner supplies read from the kit's Liberty files)
    tcl/              build_cell.tcl (Magic: one cell to GDS and LEF), write_site_lef.tcl
    cells/CELL/       CELL.sch and CELL.sym (xschem), CELL.tcl (its layout script)
    lef/ verilog/     committed views; lef/ is compared with a rebuild by signoff's `rebuilt`
    signoff/          ugard.toml; the locked specification (ugard.limits.toml, pcells.limits.toml,
                      corners-ci.toml, corners-cold.toml); pending
    tests/            tcltest files (*.test) run by tests/all.tcl; cases/ holds their inputs
    docs/             the design review table, the budget, the cell notes
    build/            everything built; never committed

`make update-views` copies rebuilt LEF views over the committed ones.
