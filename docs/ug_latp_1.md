# ug_latp_1

A positive-level D latch: Q follows D while GATE is high and holds while GATE is low. The
t-gate latch with feedback of *VLSI Design* (M. M. Vai), section 5.3, Fig. 5.11, with both
pass devices made transmission gates: TG1 feeds D (inverted) into the storage node X, TG2
closes the loop from X through two inverters back to X, and Q is an inverter of X outside
the loop.

## Circuit (14 transistors, L = 0.15 um)

| stage | function | nfet W | pfet W |
|---|---|---|---|
| invG1 | GN = !GATE | 0.42 | 0.56 |
| invD | DN = !D | 0.42 | 0.56 |
| TG1 | DN to X; nfet gate GATE, pfet gate GN | 0.42 | 0.56 |
| inv2 | XB = !X | 0.36 (special_nfet_01v8) | 0.42 |
| inv3 | Y = !XB | 0.36 (special_nfet_01v8) | 0.42 |
| TG2 | Y to X; nfet gate GN, pfet gate GATE | 0.36 (special_nfet_01v8) | 0.42 |
| inv4 | Q = !X | 0.65 | 0.88 |

pfets are `sky130_fd_pr__pfet_01v8_hvt`. nfets under 0.42 um are
`sky130_fd_pr__special_nfet_01v8`, which is what Magic extracts for them in a standard-cell
area. The transmission gates take GATE and GN directly, without a second clock inverter.
The input inverter on D delays the data path, which buys negative hold; the kit's
sky130_fd_sc_hd__dlxtp_1 does the same.

The schematic (`ug_latp_1.sch`) is the LVS reference; its netlist is written by xschem in LVS
mode into `build/netlist/ug_latp_1.spice`.

## Layout (`ug_latp_1.tcl`)

Seven `ugard_dbl` sites, 3.22 x 5.44 um, drawn from the primitives inside the frame. The p+
taps sit in site 0 at both VGND edges. The n+ tap lies under VPWR from x = 1.975 to 2.715 um.

    bottom half (R0):  [tap] [VSS | GATE | GN]  [X | TG1 | DN | D | VSS]
    top half (MX):     [tap] [X | TG2 | Y | XB | VSS | X | XB]  [VSS | X | Q]

Three nets cross the VPWR line (design review DR-6):

- **GATE** crosses as poly. invG1's gate column runs on through the middle into TG2's pfet
  gate, with no tap under it.
- **GN** crosses on a li1 lane over the tap column (x = 0.17 to 0.34 um).
- **X** crosses on li1 from TG1's p contact, along the VPWR line, up into TG2's p contact.

The frame lays the VPWR li1 and the n+ tap only between these crossings.

Drains that join an nfet to a pfet run on met1 straps. That leaves the li1 between the
n and p rows to two levels of gate contacts, L beside the nfets and U beside the pfets.
Sources reach VGND on li1 and VPWR through met1 stubs from the rail.

Pins are on li1. Each holds a whole hd li1 track crossing, a 0.17 um square where a router can
land an mcon (`tests/views.test`):

| pin | crossing (x, y) |
|---|---|
| GATE | (0.69, 0.85) |
| D | (2.53, 0.85) |
| Q | (2.99, 4.25) |

## Area

| view | area | against sky130_fd_sc_hd__dlxtp_1 (15.0144 um2) |
|---|---|---|
| LEF size, 3.22 x 5.44 um (`tools/check_area`, run by `make test`) | 17.5168 um2 | 1.167 times; the limit is 1.25 times (18.768 um2) |
| signoff's lvs figure `ug_latp_1.area_um2` | 17.517 um2 | the same |
| signoff's spec row `ug_latp_1_area` (bounding box of every layer) | 21.312 um2 | see below |

The figures are from `signoff run signoff/ugard.toml` and `make test` on commit 6b70bc2.

The spec row's measure takes in the n-well's 0.19 um past each side and the rails' 0.24 um
past the top and bottom. The limit is stated against the kit cell's LEF-size area, so that
row stays open in `signoff/pending` as a `tool:` row, and the LEF-size check stands in. The
stretch row (no larger than dlxtp_1, 15.0144 um2) is not met: the cell is one site wider than
that. Each half spends one site on its in-cell p+ tap, which the kit's cells leave to tap
cells in the row.

## Sign-off

On commit 6b70bc2, `signoff run signoff/ugard.toml` ended in SIGNOFF OPEN, with these checks
passing for ug_latp_1:

- **lock**
- **drc**: Magic's full rules and the kit's KLayout deck
- **lvs**: "Circuits match uniquely"
- **pex**
- **lef**
- **abutment**: side by side and above and below the locked kit cells tapvpwrvgnd_1, inv_1,
  nand2_1, dfxtp_1 and dlxtp_1, in every flip
- **original**
- **rebuilt**

Still open, as `signoff/pending` lists:

- logic, liberty and arcs: no Liberty yet
- the timing rows: no characteriser or timing bench yet
- routed: no block yet
- the area row: the `tool:` row above

Timing is not characterised yet.
