# Budget

CI must end within 60 minutes on this machine's 8 cores, and within CI's hard limit of 120
minutes on a machine with only 2 (architecture, section 11): the whole of `.ci/run` stays
under about 200 CPU-minutes. `make test` prints the wall and CPU time (user and system, with
children) of each stage through `tools/stage`.

## Runs

Both runs are of `.ci/run` on a fresh clone of commit 6b70bc2, with a copy of the shared
folder beside it, on this machine (8 cores).

- **8 cores**: HOME an empty folder.
- **2 cores**: under `taskset -c 0,1`, with HOME unset (`.ci/run` gives it a fresh folder).

The whole-run figures are from `time`.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| tcltest (260 tests) | 3.0 s | 3.0 s | 3.4 s | 3.4 s |
| views (netlist, GDS, LEF of ug_latp_1, site LEF) | 0.6 s | 0.6 s | 0.8 s | 0.8 s |
| area (LEF-size area check) | 0.0 s | 0.0 s | 0.1 s | 0.1 s |
| signoff run signoff/ugard.toml | 8.1 s | 17.7 s | 9.5 s | 17.2 s |
| whole `.ci/run` (apt, checks, make test) | 14.7 s | 24.3 s | 16.5 s | 24.3 s |

## Against the plan's budget (CPU-minutes, full library of 10 cells)

| stage | budget | used now (one cell) |
|---|---|---|
| install, tcltest, pytest | 3 | 0.1 (no pytest layer yet) |
| schematics, layouts, extraction | 3 | 0.01 |
| signoff drawn checks, abutment | 15 | 0.3 |

The rest of the plan's budget has nothing to spend it on yet:

- characterisation, and signoff's logic, liberty and arcs;
- benches, the block, faults, and the primitive sweep.

None of them exists yet; each comes with its own issue and measures itself on 2 cores.
