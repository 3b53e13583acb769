# Tupra

Tupra is a Tcl library of Magic layout primitives for the IHP SG13G2 1.2 V
process. You describe each cell as a Tcl dict in `cells/`, and Tupra draws its
Magic layout and GDS from Magic's device layers and writes its SPICE netlist,
xschem symbol and xschem schematic from the same dict. Only the devices
`sg13_lv_nmos`, `sg13_lv_pmos` and `rppd` are used.

The first release is built for one block, `uwb_timing`, the trimmable impulse
timing front end of a switched-oscillator IR-UWB transmitter. Its delay line is
made of Tupra's starved delay cells.

## What you need

| Tool | Used for |
|---|---|
| IHP SG13G2 open PDK under `$PDK_ROOT` (default `/opt/pdk`) | Magic technology, models, xschem symbols, KLayout decks |
| Magic 8.3 | Drawing every cell in batch mode |
| tclsh 8.6 | Writing the netlist, symbol and schematic views |
| xschem | Netlisting schematics |
| ngspice 45 | Characterisation and benches |
| Python 3.11 with the `klayout` module (`$PYTHON_EXE`) | The project's own checks |
| `signoff` | Sign-off: DRC, LVS, extraction and the specification |

`signoff` is the project's sign-off command. It runs the kit's DRC deck, LVS,
parasitic extraction and the specification's benches on the extracted
netlists. Its last line is its verdict. Only a last line of `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed stands on
the list of open items, `signoff/pending`, so the work is not signed off yet.

`.ci/run` installs what is missing and runs everything below from a clean
clone.

## Building and testing

```sh
make        # every layout, GDS, footprint report and view, from the dicts
make test   # the project's own tests and checks, then signoff run signoff/uwb_timing.toml
```

`make` writes `build/mag/NAME.mag`, `build/gds/NAME.gds`,
`build/footprint/NAME.tcl` (width, height and area in um) and
`build/views/NAME.spice`, `.sym` and `.sch` for every `cells/NAME.tcl`.
`make` also places each block from `blocks/NAME/floorplan.tcl` into
`build/mag/NAME.mag`, `build/gds/NAME.gds` and `build/footprint/NAME.tcl`
(`make block`), and lists in `build/floorplan/NAME.spacers` every pair of
neighbouring cells that stand apart instead of abutting. Every GDS gets EXTBlock over its `rppd` bodies from
`scripts/extblock.py` after Magic has written it.
The block schematic `blocks/NAME/NAME.sch`, written in xschem and not generated, becomes
`build/blocks/NAME.spice`, and each testbench `benches/NAME.sch` a plain
ngspice deck `build/benches/NAME.spice`; open them in xschem from the
repository root with `xschem --rcfile xschemrc FILE`. That file sets `PDK` to
`ihp-sg13g2` for xschem and the tools it starts, so the schematics open
whatever your environment's `PDK` holds.
`make merged` runs `signoff extract` on `uwb_timing` and `uwb_gate` and
merges the parallel fingers of each extraction into one kit device with
`m=N` (`scripts/merge_fingers.py`, into `build/merged/NAME.spice`). The
benches of sign-off simulate these merged netlists, which the configuration
gives as `extracted`. The document "Sign-off" in `doc/` describes the merge,
its agreement with Magic's own netlist and the time of every bench and fault.
`make instances` extracts every cell with `signoff extract` and writes
`build/instances.txt` (`scripts/instances.py`): the area of every cell and
block beside its device instances in Magic's extraction, and for the two
blocks in the merged netlist.
`make views` copies the views into `views/`, where they are committed, and
sign-off checks that the committed copies equal a fresh build. GDS and Magic
cells are never committed.

## Cell dicts

A cell dict is a file `cells/NAME.tcl` holding a Tcl dict, with `#` comment
lines. The build stops with a message that names the file and the key when a
key is unknown or missing, a length is off the 5 nm grid, a device is not one
of the three, or `name` differs from the file name. Lengths are in um.

| Key | Meaning |
|---|---|
| `name` | Cell name, equal to the file name |
| `primitive` | `delay_cell`, `mirror`, `mux_leaf`, `ladder` or `rf_switch` |
| `ring` | `none`, or `{type ptap width W sides {n e s w}}`: a closed tap ring whose listed sides carry contacts and Metal1 |
| `rows` | Rows the fingers are folded into (the delay cell draws one) |
| `dummies` | Dummy fingers at each end of a row, gate and outer diffusion tied to the row's rail |
| `stages` | For `delay_cell`, one dict per stage with the device groups `inverter_n`, `inverter_p`, `starving_n`, `starving_p`, each `{device D w W l L fingers F}` with `w` per finger; a stage without the two starving groups is a plain inverter and needs `bias rails` |
| `bias` | For `delay_cell`, optional: `pins` (the default) or `rails`, which ties the starving gates to the rails inside the cell and drops `vbn`, `vbp` and their tracks |
| `device`, `w`, `l`, `switch`, `legs`, `resistor` | For `mirror`: the polarity, one mirror finger, one source-switch finger, the legs with their fingers, drain (`ref` or `out`) and switch gate nets, and an optional `rppd` reference chain |
| `n`, `p` | For `mux_leaf`: `{device D w W l L fingers F}` of the NMOS and PMOS of both gates |
| `unit`, `bypass_n`, `bypass_p` | For `ladder`: `{device rppd w W l L bodies B}` of one unit, and `{device D w W l L fingers F}` of the NMOS and PMOS of each bypass gate |
| `series`, `shunt`, `height` | For `rf_switch`: `{device sg13_lv_nmos w W l L fingers F}` of the two switches, and an optional cell height that lets the switch stand in a row |

A delay cell stage is an inverter between a starving PMOS (gate `vbp`) and a
starving NMOS (gate `vbn`). Its ports are `in out vbn vbp vdd vss`. Within a
stage, the starving and inverter devices of one polarity share one diffusion
row, so they need the same `w`. The NMOS and PMOS of a kind need the same `l`,
and the inverter NMOS and PMOS the same `fingers`. When the starving NMOS and
PMOS differ in `fingers`, the shorter row starts later so that the inverter
gates stay aligned. Dummies that join two different nets are written into the
netlist view, as they are drawn.

| Cell | Use |
|---|---|
| `uwb_delay_cell` | Two-stage delay unit of the delay line, drawn without a ring for the group ring |
| `uwb_delay_cell_ringed` | The same unit in its own p-tap ring |
| `uwb_inverter` | One stage with `bias rails`: the plain inverter and buffer, ports `in out vdd vss` |
| `uwb_inverter_small` | The same with one inverter finger and two starving fingers, for restore pairs, the compare and buffer inputs |
| `uwb_bias_ref` | Trim DAC reference diode with its scaling leg and the NMOS output legs into `vbp` |
| `uwb_bias_vbp` | PMOS diode that sets `vbp`, cut at code 7, and its copy into `vbn` |
| `uwb_bias_vbn` | NMOS diode that sets `vbn`, cut at code 7 |
| `uwb_mux_leaf_min` | Two minimum transmission gates, y = s ? a : b, for the first mux level and the select compare |
| `uwb_mux_leaf` | The same with wider gates, for the later mux levels |
| `uwb_mux_leaf_gate` | The same with two fingers of 0.3/0.6 um, for the AND gate, its always-on copies and the hold |
| `uwb_inverter_plain` | One plain inverter stage of one finger, for the gate drive's input and code complements |
| `uwb_gate_drive_series` | Three plain inverters of 4, 14 and 40 fingers that drive the series ladder |
| `uwb_gate_drive_shunt` | Four plain inverters of 2, 6, 12 and 20 fingers that drive the shunt ladder |
| `uwb_ladder_series` | Gate resistor of the series switch: `rppd` segments of 1, 2 and 4 units of one 0.5 x 1.3 um body, each bypassed by a transmission gate of 20 fingers, ports `a y b0 b1 b2 b0b b1b b2b vdd vss` |
| `uwb_ladder_shunt` | The same for the shunt switch, with units of two 0.5 x 1.15 um bodies and bypass gates of 10 fingers |
| `uwb_rf_switch` | Series NMOS of 16 x 3 um and shunt NMOS of 8 x 3 um with gate rings, ports `rfin rfout gs gsh vss` |

The pages "Delay cell", "Mirror", "Mux leaf" and "Ladder" in `doc/` describe
the primitives, the first with its measured figures.

## Floorplans

A block's floorplan `blocks/NAME/floorplan.tcl` is a Tcl dict with the keys
`name`, `groups`, `straps`, `ports` and `nets`, in um. Each group has a
corner `at`, a `ring` as in the cell dicts, and either `rows` of abutted
cells of equal height (every second row mirrored, so neighbouring rows share a
rail, and `gap W` keeps two cells of a row W um apart with the rails carried
across) or `cells`, each placed at `{X Y}` from the group's corner, where X may be
a pin of a cell placed before, `{INST.PIN ?e|w? ?SHIFT?}`, so that a cell
follows the cells it serves. A strap runs
on `m1` to `m4` along a path of horizontal and vertical steps. A path starts at
a point `{X Y}`, a pin `{INST.PIN ?e|w? ?SHIFT?}` or `{strap NAME}`, and goes
on with steps `{x VALUE}` or `{y VALUE}`, where VALUE is a number or a pin.
`vias` go down one level at the points given, and a Metal4 strap's `stacks`
go down to Metal2. `ports` (in netlist order) and `nets` are labelled on
small pads in the top cell, at a pin, a point or the end of a strap. The
build stops with a message that names the file and the key on an unknown or
missing key, a value off the grid, a cell that is not built, a missing pin or
a diagonal step.

## The gate-drive cell

`uwb_gate` (`blocks/uwb_gate/`) shapes the gates of the RF switch: an input
inverter, the series and shunt drivers, the two ladders on one code
`rsel[2:0]` with its complements made inside, and the switch, all in one
p-tap ring. Its ports are `pulse_in`, `rsel[2:0]`, `rfin`, `rfout`, the two
switch gates `gate` and `gate_shunt` (outputs for probing, so that a bench
finds them under the same names in the schematic and in a faulty layout),
`vdd` and `vss`. It is placed by its floorplan like a block and signed off as
a cell of its own, and the block places it. The
document "Gate drive" in `doc/` gives its design and figures, and the
document "Gate drive sizing" (`benches/gate_sizing/`) the schematic-level
bench that chose its sizes. `benches/gate/run.sh NETLIST` measures the
extracted cell from a sign-off run at the five corners: the edges at both
switch gates at codes 0 and 7, the isolation at 4 GHz at every code and the
insertion loss, with an AC run and a hand estimate as checks at tt (document
"Gate drive characterisation"). Its post scripts are `benches/edges.py`
(10-90 % edges, the fast and slow figures of row 3), `benches/carrier.py`
(the 4 GHz amplitude by a coherent DFT over whole cycles, against the
matched through level) and `benches/agree.py` (a figure against a second
simulation or a hand estimate).

## The block and its benches

`uwb_timing` holds the delay line (a plain buffer and eight `uwb_delay_cell`
units, taps `tap0` to `tap7` after each unit), the trim bias DAC, the
two 8:1 tap muxes below the line, each a tree of seven `mux_leaf` cells with
its select complements, the select compare in the free ends of the mux rows,
the gate row: the AND gate with its restore and delay inverters, the hold
leaf and two buffers each for `pulse` and for the ladder input, and below
the gate row the gate-drive cell `uwb_gate`. Its ports are `din`,
`trim[2:0]`, `sel1[2:0]`, `sel2[2:0]`, `rsel[2:0]`, `rfin`, `pulse`, `rfout`,
`vdd` and `vss`. The inner nets `tap0` to `tap7`, `vbn`, `vbp`, `t1` and `t2`
(the mux outputs), `and_out` (the AND output after the hold leaf) and the
switch gates `gate` and `gate_shunt` are labelled in the top cell. The
ladder input, the output of the second ladder buffer, carries no label. The
document "uwb_timing datasheet" in `doc/` describes the block's use and
figures. The `delay` bench
(`benches/delay.sch`) measures row 1 of the specification on the extracted
block at trim codes 7 and 0, and `benches/unit_delay.py` picks its figures.
`benches/delay/look.sh CORNER` reruns the bench's deck from a sign-off run,
reads the tap crossings from the written waveform, and compares them with
the measured ones. The `width` bench (`benches/width.sch`) measures row 2
on the extracted block: every trim code and k = 1 to 7 with sel1 = 0, each
setting a single `din` edge from rest over a window sized from the unit that
a probe measures at the same corner, and `benches/width.py` picks the least
step and the widths nearest 0.5, 1 and 2 ns. `benches/step_check/run.sh`
runs both benches as in sign-off and again at a quarter of their steps, and
the width bench also over longer windows, and compares every figure within
1 ps. `benches/agreement/run.sh` runs the `delay` and `width` benches on the
merged netlist and on Magic's own and compares every figure
(`benches/same_figures.py`), and `scripts/time_table.py` gives the time
points and seconds of every bench run and fault of a sign-off run.
The `edge` bench (`benches/edge.sch`) measures row 3 on the whole block with
the carrier off: one `din` edge from rest at trim code 0 and k = 2, once at
rsel 0 and once at rsel 7, and `benches/edges.py` takes the 10-90 % edges at
`gate`. The edges at `gate_shunt` are printed only. `benches/edge/hand.sh`
compares the slow edge at tt with 2.2 R C of the series ladder and the gate
net's charge (`benches/agree.py`). The `rf` bench (`benches/rf.sch`)
measures row 4 and the insertion loss with a 4 GHz carrier behind 50 ohm:
the isolation at every rsel code with `din` low and the insertion loss on the
flat top of the longest pulse, both by `benches/carrier.py` through
`benches/rf/post.sh`. `benches/rf/settle.sh` and `benches/rf/ac.sh` check
the settling and compare the isolation with an AC run (document "RF bench of
the block" in `benches/rf/README.md`).
`benches/cases/run.sh` runs the special
cases (select pairs over both `din` edges, back-to-back ones) on any netlist
of the block, and `benches/cases/cases.py` checks them.
The documents "Delay line" and "Delay cell" in `doc/` give
the design and its figures.

## Own checks

| Command | Checks |
|---|---|
| `make check-rings` | Every gate and resistor body of a ringed cell or a block lies inside a closed contacted tap ring (`rules/guard_ring.py`) |
| `make check-footprint` | Each footprint report equals the GDS bounding box |
| `make check-one-cell` | Each file in `views/` and `build/mag` holds exactly one cell |
| `make check-pending` | `signoff/pending` lists no part that exists, and every part of the first release not built yet; a fault counts as built once its `[[fault]]` entry is in the configuration, and the floorplans once no spacer report lists a spacer |
| `tests/run` | The tests of these checks, of the dict checker and of the views, and the drawing of the block and bench schematics with `PDK` unset or naming another kit (`tests/test_xschem_svg.py`) |

## Repository

| Path | Contents |
|---|---|
| `tupra/` | The Tcl package: dict checking, layout rule table, drawing, MOS rows, resistors, primitives, floorplan, view writers |
| `blocks/` | Floorplans and hand-drawn schematics of the blocks and of the gate-drive cell |
| `cells/` | One dict per generated cell |
| `views/` | Committed netlists, symbols and schematics |
| `benches/` | xschem testbenches, ngspice benches and post scripts |
| `rules/`, `scripts/` | The project's own checks |
| `signoff/` | Sign-off configuration, the locked limits and `signoff/pending` |
| `tests/` | Tests, with inputs in `tests/cases/` and deliberate test bugs in `tests/faults/` |
| `doc/` | Cell pages and the design review table |
