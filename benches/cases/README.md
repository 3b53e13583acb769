# Edge cases of uwb_timing

These benches run the edge cases of the pulse gate on a netlist of the whole
block, `uwb_timing`, with the kit's models. A select pair with sel2 at or
below sel1 must give no pulse at `pulse` on either `din` edge, nor must any
pair on the falling edge, and back-to-back ones must give one pulse each, all
of one width. The benches take the netlist as an argument, so the schematic
netlist and the extracted block run the same decks.

## Running

```sh
make block-netlist
PDK_ROOT=/opt/pdk benches/cases/run.sh BENCH NETLIST CORNER [NAME=VALUE]...
```

BENCH is `pairs` or `burst`, NETLIST a file that holds `.subckt uwb_timing`,
and CORNER one of the following.

| Corner | MOS | Resistor | Supply (V) | Temperature (C) |
| --- | --- | --- | --- | --- |
| `tt` | `mos_tt` | `res_typ` | 1.2 | 27 |
| `ssc` | `mos_ss` | `res_wcs` | 1.08 | -40 |
| `ffh` | `mos_ff` | `res_bcs` | 1.32 | 125 |

The script reads the ports from the netlist's `.subckt` line, so their order
does not matter, and stops on a port it does not know or one that is missing.
Each cell that the netlist does not define itself is taken from `views/`. Each
NAME=VALUE becomes a `.param` of the case deck and a level of its run folder.
Every case deck runs in its own folder
`$RUN_DIR/LABEL/BENCH/CORNER/SETTING...` with the kit's `.spiceinit`, one
thread (`set num_threads=1` in the bench) and a fixed step count, and at most
three run at a time.

| Variable | Use | Default |
| --- | --- | --- |
| `RUN_DIR` | folder of the runs | `/tmp/runs/cases` |
| `LABEL` | first level of the run folder | name of the netlist's folder |
| `GATE` | the gate node inside the block, before the pulse buffers | `gate` |
| `JOBS` | runs at a time, at most 3 | 3 |
| `CODES` | trim codes of the burst bench | `0 7` |

An extracted netlist may name the gate node otherwise, so give its name in
`GATE`. A node that is not there gives no `peak_gate` figures, and the check
then fails.

Check the runs with `benches/cases/cases.py`, which exits with 1 on any
failure:

```sh
python3 benches/cases/cases.py pairs $RUN_DIR/LABEL/pairs/CORNER/group*/ngspice.log
python3 benches/cases/cases.py burst $RUN_DIR/LABEL/burst/CORNER/code*/ngspice.log
```

## Select pairs

The pair bench runs all 64 (sel1, sel2) pairs over both `din` edges, as eight
decks of one sel1 (`group=0` to `7`), at code 7 unless `code` is given. Each
deck opens with a window that holds the pair before its group, so the change
into every pair is seen. Each pair then has a window of 16 ns, with `din`
rising 1.5 ns in and high for 8 ns. The rising edge's window lasts until `din`
falls, and a wanted pulse that outlasts it shows in the falling edge's window
and fails the check. At code 7 the slowest wanted pulse of the schematic, at
`ssc`, ends 2.4 ns after `din` rises. At code 0 give the bench longer windows,
such as `window=48n high=24n`.

The deck prints what `benches/mux/pairs.py` reads, so `cases.py pairs` runs
that check (every wanted pulse above vdd/2 at `gate` and `pulse`, no unwanted
one) and adds the largest excursion of each case:

| Case | Windows |
| --- | --- |
| k = 0 | sel1 = sel2, `din` rise and fall |
| sel1 > sel2 | `din` rise and fall |
| sel2 > sel1, `din` fall | `din` fall |

## Back-to-back ones

The burst bench sends three ones at 10 Mb/s, one rising `din` edge every
100 ns (`period`) with `din` high for 50 ns (`high`), with sel1 = 0 and
sel2 = 7, at codes 0 and 7 (`CODES`), one deck each. `cases.py burst` fails on a one
without a pulse above vdd/2, a second pulse while `din` is high, any pulse
above vdd/2 while `din` is low or before the first one (a fourth pulse
included), and widths that differ by more than 5 % of the widest. It prints
the widths at vdd/2 and the 10 to 90 % edges at `pulse`.

## Files

| File | Content |
| --- | --- |
| `run.sh` | writes the case decks and runs them |
| `pairs.sp` | eight select pairs with sel1 = `group` over both `din` edges |
| `burst.sp` | three ones at 10 Mb/s, sel1 = 0, sel2 = 7 |
| `cases.py` | the checks of both benches |

Both benches load `pulse` with 20 fF.

## State of the runs

All runs were made on 2026-12-22 with `PDK_ROOT=/opt/pdk` and the default
`RUN_DIR`, from the project's root, and checked with `cases.py` as above.
Apart from the first, they ran on copies of the netlists in
`/tmp/runs/cases/netlists/LABEL/`, so that a rebuild could not change a
netlist under a run. The labels are:

| Label | Netlist | SHA-256, first 8 digits |
| --- | --- | --- |
| `schematic` | `build/blocks/uwb_timing.spice` of commit d918bc8 | |
| `repaired` | the same with the one line `xu0 tap7 tap0 ...` changed to `xu0 line_in tap0 ...` (by `sed`) | 6b5c4edc |
| `schematic-1c6c60c` | `build/blocks/uwb_timing.spice` of commit 1c6c60c, where the schematic has that change | 0647ed7f |
| `extracted` | `build/signoff/uwb_timing/netlists/uwb_timing.spice` of a `signoff` run whose LVS matched it to `schematic-1c6c60c` (608 devices, 13 ports) | c071eab7 |

In commit d918bc8 the unit ahead of tap0 (`xu0`) had its input on tap7, so
the line was a closed loop that `din` did not reach, and `pulse` never rose.
The netlist of 1c6c60c differs from `repaired` only in the pin order of four
leaves with the same function (`xcmp_eq1`, `xcmp_eq2`, `xand_sb`, `xand_a`).

| Run | Command (`benches/cases/run.sh ...`) | Outcome |
| --- | --- | --- |
| pairs, `schematic`, tt, code 7 | `pairs NETLIST tt` with `LABEL=schematic`, at the defaults of the time (`window=12n high=5n steps=12000`) | 56 of 256 checks fail, no wanted pulse at `gate` or `pulse` |
| pairs, `repaired`, code 7 | `pairs NETLIST CORNER`, for tt, ssc and ffh | all 256 checks pass at each corner |
| pairs, `repaired`, ssc, code 0 | `pairs NETLIST ssc code=0 window=48n high=24n steps=24000` | all 256 checks pass |
| burst, `repaired` | `burst NETLIST CORNER`, for tt, ssc and ffh | three pulses at both codes at each corner, no fourth |
| pairs, `extracted`, tt, code 7 | `pairs NETLIST tt` | all 256 checks pass |
| burst, `extracted`, tt | `burst NETLIST tt` | three pulses at both codes, no fourth |
| burst, `extracted`, ssc, code 7 | `burst NETLIST ssc` with `CODES=7` | three pulses, no fourth |
| burst, `schematic-1c6c60c`, tt, code 7 | `burst NETLIST tt` with `CODES=7` | three pulses, no fourth, every figure the same as for `repaired` |
| pairs, extraction of the present layout, ssc, code 7 | `pairs NETLIST ssc` with `RUN_DIR=/tmp/runs/cases_final LABEL=extracted JOBS=2` | the deck of sel1 = 0 stopped at its operating point (time step too small at the source node of the b1 output leg of the bias reference); in the other 56 pairs every wanted pulse reached 1.11 V and the largest unwanted excursion at `pulse` was 90 uV, read from the logs by a script that was not kept, since `cases.py` needs all eight decks |
| pairs, extraction of the present layout, ffh, code 7 | `pairs NETLIST ffh` with `RUN_DIR=/tmp/runs/cases_final LABEL=extracted` (2026-12-23) | all 256 checks pass; largest unwanted excursion 183 uV at `pulse` (sel1 4, sel2 1, din fall) and 30 mV at `gate` |

## Results

Largest excursion at `pulse` in each case (uV) at code 7, and for
comparison at ssc, code 0. A pulse is one that passes vdd/2 (540 to 660 mV).
The largest unwanted excursion at `gate`, in any case, and the largest at
`pulse` while the selects change, which the check does not fail, are given
too. The widths are those of sel1 = 0, k = 1 to 7.

| Netlist, corner, code | k = 0, rise / fall | sel1 > sel2, rise / fall | sel2 > sel1, fall | `gate` (mV) | Select change (uV) | Widths (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| `repaired`, tt, 7 | 14 / 0.18 | 0.28 / 21 | 5.8 | 1.07 | 245 | 0.236 to 0.637 |
| `repaired`, ssc, 7 | 8.5 / 0.07 | 0.08 / 14 | 4.2 | 0.87 | 170 | 0.389 to 1.022 |
| `repaired`, ffh, 7 | 48 / 28 | 28 / 57 | 34 | 1.58 | 312 | 0.174 to 0.468 |
| `repaired`, ssc, 0 | 7.1 / 0.04 | 0.05 / 15 | 2.7 | 0.98 | 173 | 2.633 to 14.207 |
| `extracted`, tt, 7 | 105 / 1.2 | 2.6 / 121 | 3.3 | 23.0 | 103 | 0.316 to 1.106 |

Three ones at 10 Mb/s, sel1 = 0, sel2 = 7. The edges are the 10 to 90 %
times at `pulse` over the three pulses, and the last column the largest
excursion while `din` is low, before the first one and after the third
included.

| Netlist, corner | Code | Widths (ns) | Rise (ps) | Fall (ps) | `din` low (uV) |
| --- | --- | --- | --- | --- | --- |
| `repaired`, tt | 0 | 7.428, 7.440, 7.440 | 80.0 to 80.3 | 75.9 to 76.3 | 3.6 |
| `repaired`, tt | 7 | 0.638, 0.638, 0.638 | 80.0 | 76.0 | 5.7 |
| `repaired`, ssc | 0 | 13.577, 13.626, 13.626 | 111.9 to 112.1 | 111.0 to 111.1 | 2.9 |
| `repaired`, ssc | 7 | 1.023, 1.023, 1.023 | 111.9 | 111.1 | 4.0 |
| `repaired`, ffh | 0 | 5.964, 5.971, 5.971 | 64.1 to 64.4 | 65.9 to 66.2 | 31 |
| `repaired`, ffh | 7 | 0.470, 0.470, 0.470 | 63.6 | 66.3 | 34 |
| `extracted`, tt | 0 | 12.182, 12.322, 12.322 | 83.6 to 83.7 | 80.5 | 2.1 |
| `extracted`, tt | 7 | 1.107, 1.107, 1.107 | 84.0 | 79.9 | 3.0 |
| `extracted`, ssc | 7 | 1.934, 1.934, 1.934 | 116.8 | 116.5 | 2.3 |

At code 0 the first pulse is shorter than the other two, by 12 ps at tt,
49 ps at ssc and 7 ps at ffh, and by 141 ps in the extracted block at tt.
At code 7 the three agree to 0.1 ps. The k = 7 pulse of the pair bench at ssc, code 0, is 14.207 ns, 0.58 ns longer than in
the burst. The two benches differ in the time `din` has been low before the
edge (24 ns in the pair bench, 50 ns in the burst) and in the select changes,
and the cause was not looked into.

In the extracted block the widths at tt, code 7, rise with k by uneven steps
(0.316, 0.495, 0.575, 0.800, 0.864, 1.047 and 1.106 ns for k = 1 to 7), and
its largest unwanted excursion at `gate`, 23 mV on a falling `din` edge, is
about twenty times that of the schematic. Its k = 7 pulse is 1.7 times that
of the schematic at tt and 1.9 times at ssc.

## What was not run

The pair bench did not run on the extracted block at ssc and ffh, nor on the
schematic netlist of 1c6c60c, for which `repaired` stands in. That netlist
ran only the burst at tt, code 7. At code 0 it ran at ssc only, on `repaired`, and
codes 1 to 6 did not run. The burst did not run on the extracted block at ffh
or at ssc, code 0, and it ran with `din` high for 50 ns of each 100 ns
only. Mismatch, supply noise, loads other than 20 fF, `din` edges
other than 20 ps, and the corners ss 125 C and ff -40 C were not run.
