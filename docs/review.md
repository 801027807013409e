# Review table

Each finding of the design review of the plan, DR-1 to DR-14, with the test or run that shows
its fix holds, or the step of the plan (architecture, section 12) that will. Runs are named by
commit.

| finding | status | shown by, or the step that will |
|---|---|---|
| DR-1: the runt rule was blind to an idle-high gate | not built | step 5 (ug_icgp_1 with the glitch bench and the bypass fault) and step 8 (ug_icgn_1 and its bypass fault). Pending: brief:bench:glitch, brief:fault:icg_latch_bypass. |
| DR-2: the bisection's pass rule was a flip-flop's; unbracketed searches went unseen | not built | step 3, the characteriser. Pending: brief:char:characteriser. |
| DR-3: sweep cases alone could never pass | not built | step 2, the primitive sweep, with every case tied by a tap or a ring. Pending: brief:pcells:sweep. |
| DR-4: the on-current bench could not fail | not built | step 2: `parasitics = "rc"` is locked in pcells.limits.toml; the hand calculation of a li1-only case comes with the sweep. Pending: brief:pcells:sweep. |
| DR-5: the cold variant broke wherever it met CI | in part | Done: the template holds the supply file of each of the five corners (`corner_supply`). `tests/corners.test` checks every corner of both locked corner files against the kit Liberty file it names, and its reader fails on missing and garbled files (32 tests, passing on commit 6b70bc2). Still to come with the cold corners: `[[rebuilt]]` per variant, the netlist hash in each Liberty file, and the `ugard-cold:` rows. Pending: brief:corners:cold. |
| DR-6: the frame left no way across the middle rail | shown | Shown in the run on commit 6b70bc2. `ugard::frame` takes the cell's crossings as li1 extents, and lays the VPWR li1 and n+ tap in segments between them. The least segment is the template's `ntap_least_segment`, clear of the sides by `ntap_side_keepout`. ug_latp_1 crosses three nets: GATE as poly, GN on a lane over the tap column, and X along the VPWR line. It passes drc (Magic's full rules and the kit's KLayout deck) and lvs in `signoff run signoff/ugard.toml`. `tests/primitives.test` covers crossings near the sides, crossings too narrow, nested crossings, and crossings that leave no room for a tap. The plan's "crossing pitch" is not in the template: crossings are extents, not tracks. |
| DR-7: the template fixed the n-well but not the edges kit cells above and below need | shown | Shown in the run on commit 6b70bc2, where signoff's `abutment` passes. It places ug_latp_1 beside, above and below the locked `library.abuts` cells (tapvpwrvgnd_1, inv_1, nand2_1, dfxtp_1, dlxtp_1) in every flip, and beside itself. The template holds the edge keep-out: `ptap_y0`, `ndiff_y0`, and `kit_edge_implant` for the implants. The frame writes the implant bands as Magic mask hints laid as the kit's cells lay them. Two abutment faults found on the way led to this: a 0.19 um nsdm step at a four-cell corner, and an nsdm neck against the kit tap cell's psdm around VPWR. `tests/template.test` checks the hint bands for overlap and for symmetry about y = 2.72. |
| DR-8: the characterisation budget was about seven times too low | not built | step 3 (`make bench-char`, 150 CPU-s a cell and corner). |
| DR-9: the same bisections ran three times | not built | step 3: benches run only under signoff. |
| DR-10: faults ran last, in copies, with broad rebuilds | not built | steps 2 to 5: each fault with a narrow build and a named item. No fault is listed yet; their rows are pending. |
| DR-11: the register file as a block brings a fast corner and function checks | not built | release 0.3. Pending: brief:block:regfile. |
| DR-12: the order routed a block before any Liberty existed | kept | The characteriser is the next step, before the block; the pending rows of logic, liberty, arcs and routed say so. |
| DR-13: CI on a 2-core machine would pass CI's hard limit | shown | `make test` prints each stage's wall and CPU time (`tools/stage`). `docs/budget.md` records `.ci/run` on commit 6b70bc2 on 8 cores and under `taskset -c 0,1`: 14.7 s and 16.5 s wall. |
| DR-14: the resizer could swap a cell for its kit twin | not built | step 4, the block flow (`DONT_USE_CELLS`). Pending: brief:block:cgreg. |

## Found while building the first cell

| finding | what was done |
|---|---|
| signoff's spec row `ug_latp_1_area` measures the bounding box of every layer (21.312 um2 for 7 sites), while the limit is stated in LEF-size area and signoff's own lvs figure is 17.517 um2 | a `tool:` row in `signoff/pending`; `tools/check_area` (LEF size against the locked limit, with `tests/area.test`) stands in, run by `make test` |
| signoff's Magic crashes (exit -11) with HOME unset; our own Magic stops at start-up without a HOME | the build gives Magic a HOME of its own under build/; `.ci/run` gives an unset or empty HOME a fresh folder |
| a frame of 3 sites could never hold an n+ tap clear of both sides; the frame painted before refusing; nested crossings were not merged; the build driver read Magic's whole command line as the cell name | each fixed, each with its test in `tests/primitives.test` or `tests/build.test` |
| the 16-transistor latch (two clock inverters) could not be routed in 7 sites: split-gate t-gates need pads at two levels, and a neighbour's pad at 0.43 um pitch cannot fit | the latch takes GATE and GN directly (14 transistors); GATE crosses the middle as one poly column |
