# Gate drive characterisation

This bench measures the extracted gate-drive cell `uwb_gate` with ngspice and the kit's PSP and `rppd` models at the five corners of the specification. It takes the 10-90 % edges at both switch gates at codes 0 and 7 (row 3), the isolation at 4 GHz with the switch off at every code (row 4), and the insertion loss with the switch on (stretch row). At tt it adds an AC run at the same off points as a second simulation, and a hand estimate of the slow edge from the ladder resistance and the charge of the gate net. The cell is measured alone. The block `uwb_timing` does not place it yet, so these are the cell's figures, not the sign-off figures of the block.

You first extract the cell and then give its netlist to `run.sh`:

```sh
make
signoff run signoff/uwb_timing.toml --only drc,lvs,pex
PDK_ROOT=<pdk root> RUN_DIR=<scratch folder> benches/gate/run.sh build/signoff/uwb_timing/netlists/uwb_gate.spice
```

`run.sh` copies the netlist into `$RUN_DIR/$LABEL/netlist/`, because every sign-off run empties its own folder. It runs 57 decks, three at a time with one thread each, prints each deck as it finishes, reads the figures with `benches/edges.py` and `benches/carrier.py`, and writes the tables to `$RUN_DIR/$LABEL/tables.md`. It exits with 1 if a figure is missing.

| variable | default | meaning |
| --- | --- | --- |
| `RUN_DIR` | `/tmp/runs/gate` | scratch folder, one sub-folder per deck |
| `LABEL` | `clean` | name of the netlist's folder in `RUN_DIR` |
| `PARTS` | `edge iso il hand` | parts to run |
| `CORNERS` | all five | corners to run |
| `EDGE_STEPS` | 5000 | step count of the edge decks (5 ps over 25 ns) |
| `CARRIER_STEPS` | 2400 | step count of the carrier decks (2.5 ps over 6 ns), a multiple of 24 |
| `JOBS` | 3 | ngspice runs at a time, at most 3 |
| `POST`, `PYTHON` | `benches`, `python3` | folder of the post scripts and the interpreter |

## Bench

`bench.sp` holds the ideal parts: the supply, the code bits, the pulse, and a 4 GHz sine of 0.4 V peak (DC 0 V) behind 50 ohm at `rfin`, with 50 ohm from `rfout` to ground. Everything else is the extracted cell, instantiated as `xg` with its ports mapped in the netlist's own order. `run.sh` writes one deck per case with the corner libraries (`.lib cornerMOSlv.lib mos_X`, `.lib cornerRES.lib res_X`), the temperature and the analysis in the control block.

| corner | process | vdd (V) | temp (C) | `rppd` |
| --- | --- | --- | --- | --- |
| `tt` | tt | 1.20 | 27 | typ |
| `ss_cold`, `ss_hot` | ss | 1.08 | -40, 125 | wcs |
| `ff_cold`, `ff_hot` | ff | 1.32 | -40, 125 | bcs |

| deck | `pulse_in` | rsel | carrier | analysis | writes |
| --- | --- | --- | --- | --- | --- |
| `edge_rsel0`, `edge_rsel7` | 0 to vdd at 3 ns, 50 ps edges, high for 10 ns | 0, 7 | off | 25 ns transient, step limit 5 ps | `edge_rselK.txt`: `v(xg.gate)`, `v(xg.gate_shunt)`, `v(vdd)` |
| `iso_rsel0` to `iso_rsel7` | low | 0 to 7 | on | 6 ns transient, step limit 2.5 ps, kept from 4 ns and linearized, then AC at 4 GHz | `iso_rselK.txt`: `v(rfout)` |
| `il` | high | 0 | on | as `iso` | `il.txt`: `v(rfout)` |
| `ladder` (tt) | low | 7 | off | operating point, 0.1 V forced on `gate` | ladder resistance |
| `charge` (tt) | low | 7 | off | `gate` ramped from 0 to vdd in 200 ps, 2 ns transient at 1 ps | charge into `gate` |

- The figures of rows 3 and 4 come from the post scripts. `edges.py` gives the fast figure, the slower of the rise and the fall at code 0, and the slow figure, the faster of the two at code 7. `carrier.py` takes the 4 GHz amplitude at `rfout` by a coherent DFT over the 8 whole cycles from 4 to 6 ns and gives 20 log10(0.2 V / amplitude), since 0.2 V is the matched through level of the 0.4 V source. The isolation is the least of the eight codes.
- The edges at `gate_shunt` are `meas` results of the edge decks, because that gate starts high and `edges.py` takes a node that rises first.
- The AC run drives 1 V behind the same 50 ohm at the operating point of the deck, and prints 20 log10(0.5 V / |v(rfout)|).
- The ladder and charge decks use a copy of the netlist with `gate` and the far end of the last series ladder body as extra ports. The charge deck ramps both with the same waveform, so that no current flows in that body and the probe source carries only the charge of the gate net: the switch gate, its wiring and the bypass gate junctions on `gate`. `gate_shunt` stays high, so the shunt holds `rfout`.
- The carrier step has to divide the 250 ps period, so `CARRIER_STEPS` is a multiple of 24.

## Results

Every table in this section was made on 2026-12-23 by `benches/gate/run.sh` on the netlist of `signoff run signoff/uwb_timing.toml --only drc,lvs,pex` (run folder `/tmp/runs/helper26/final/clean`), with `edges.py` and `carrier.py` of commit 5c284eb of branch `gatepost`.

### Edges (row 3)

10-90 % edges at `gate`, with the limits 0.25 ns (max, fast) and 1.0 ns (min, slow):

| corner | rsel 0 rise | rsel 0 fall | rsel 7 rise | rsel 7 fall | fast | slow |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 0.129 | 0.121 | 1.563 | 1.428 | 0.129 | 1.428 |
| ss, 1.08 V, -40 C, wcs | 0.184 | 0.185 | 1.669 | 1.524 | 0.185 | 1.524 |
| ss, 1.08 V, 125 C, wcs | 0.191 | 0.188 | 1.674 | 1.537 | 0.191 | 1.537 |
| ff, 1.32 V, -40 C, bcs | 0.087 | 0.087 | 1.467 | 1.341 | 0.087 | 1.341 |
| ff, 1.32 V, 125 C, bcs | 0.097 | 0.103 | 1.456 | 1.345 | 0.103 | 1.345 |

Edges at `gate_shunt`, printed only:

| corner | rsel 0 rise | rsel 0 fall | rsel 7 rise | rsel 7 fall |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 0.139 | 0.098 | 1.607 | 1.484 |
| ss, 1.08 V, -40 C, wcs | 0.197 | 0.148 | 1.719 | 1.586 |
| ss, 1.08 V, 125 C, wcs | 0.205 | 0.156 | 1.717 | 1.593 |
| ff, 1.32 V, -40 C, bcs | 0.093 | 0.072 | 1.510 | 1.394 |
| ff, 1.32 V, 125 C, bcs | 0.103 | 0.090 | 1.492 | 1.393 |

The fast figure is 0.191 ns at ss, 125 C, 59 ps inside the limit. The slow figure is 1.341 ns at ff, -40 C, 0.341 ns over the limit. Against the schematic bench of "Gate drive sizing", extraction barely moves the fast edge (0.190 ns there) but slows the edges at code 7 by 0.07 to 0.19 ns. That bench put 10 fF of wire on each gate and none inside the ladders. The extracted netlist has 22.9 fF of coupling capacitance on `gate` and 40.7 fF on the inner nodes of the series ladder. At code 7 the shunt edges are 2.5 to 4.1 % slower than the like edges at `gate`.

### Isolation (row 4)

Isolation at 4 GHz by code, and the least over the codes:

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | worst | worst code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 43.45 | 41.27 | 40.28 | 40.26 | 38.39 | 38.37 | 38.35 | 38.35 | 38.35 | 6 |
| ss, 1.08 V, -40 C, wcs | 41.71 | 40.25 | 39.37 | 39.36 | 37.56 | 37.55 | 37.52 | 37.53 | 37.52 | 6 |
| ss, 1.08 V, 125 C, wcs | 40.62 | 39.18 | 38.28 | 38.26 | 36.46 | 36.45 | 36.43 | 36.43 | 36.43 | 6 |
| ff, 1.32 V, -40 C, bcs | 45.10 | 42.57 | 41.51 | 41.48 | 39.51 | 39.49 | 39.46 | 39.47 | 39.46 | 6 |
| ff, 1.32 V, 125 C, bcs | 38.06 | 38.32 | 38.34 | 38.24 | 37.61 | 37.57 | 37.53 | 37.52 | 37.52 | 7 |

The least isolation is 36.43 dB at ss, 125 C, 6.4 dB over the limit of 30 dB. Codes 6 and 7 lie within 0.02 dB of each other at every corner, so which of them is the worst code is a matter of rounding. Isolation falls as the code rises, because the series gate is held through more resistance and follows the carrier. At ff, 125 C, code 0 is the poorest of codes 0 to 3. There the AC run of the same deck gives 42.26 dB at code 0 against 38.06 dB by the DFT, which points to the carrier itself turning the series switch partly on in each negative half-cycle, while its gate is held hard at 0 V.

The second simulation at tt, AC at the same off point against the DFT:

| rsel | DFT | AC | AC - DFT |
| --- | --- | --- | --- |
| 0 | 43.45 | 42.93 | -0.52 |
| 1 | 41.27 | 41.13 | -0.14 |
| 2 | 40.28 | 40.21 | -0.07 |
| 3 | 40.26 | 40.19 | -0.07 |
| 4 | 38.39 | 38.36 | -0.03 |
| 5 | 38.37 | 38.34 | -0.03 |
| 6 | 38.35 | 38.32 | -0.03 |
| 7 | 38.35 | 38.33 | -0.02 |

The two agree within 0.15 dB except at code 0, where the transient reads 0.52 dB more. That difference is the carrier's own size: at code 0 with a 0.04 V carrier the DFT gives 42.93 dB like the AC run (the `iso_rsel0` deck at tt with `amplitude=0.04`, run alone by `ngspice -b deck.sp`, 2026-12-23). At the worst code the two differ by 0.03 dB, inside the 1 dB of the project's check.

### Insertion loss (stretch row)

Insertion loss at 4 GHz, code 0, `pulse_in` held high, against the stretch limit of 2 dB:

| corner | DFT | AC |
| --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 1.29 | 1.23 |
| ss, 1.08 V, -40 C, wcs | 1.57 | 1.40 |
| ss, 1.08 V, 125 C, wcs | 1.86 | 1.72 |
| ff, 1.32 V, -40 C, bcs | 1.05 | 1.01 |
| ff, 1.32 V, 125 C, bcs | 1.37 | 1.33 |

The DFT reads up to 0.17 dB more than the AC run, because the large carrier modulates the on-resistance of the series switch. With a 0.04 V carrier the `il` deck at ss, -40 C gives 1.40 dB by both (run alone by `ngspice -b deck.sp`, 2026-12-23). The cell alone holds `pulse_in` high, so this is the steady on state. In the block the pulse cannot be held, and the `rf` bench takes the loss on the flat top of the longest pulse (design review, finding R7).

### Hand estimate of the slow edge

| ladder, DC (kohm) | gate net charge / vdd (fF) | 2.2 R C (ns) |
| --- | --- | --- |
| 5.63 | 104.1 | 1.288 |

The 7 bodies of 0.5 x 1.3 um give 7 x (260 x 1.3 / 0.506 + 2 x 70) = 5.66 kohm from the kit's sheet resistance of 260 ohm per square at typ, its width offset of 6 nm and its end resistance of 35 ohm um over the width. The DC deck agrees within 0.6 %. At tt the measured edges at code 7 are 1.563 ns (rise) and 1.428 ns (fall), so the lumped estimate of 1.288 ns is 10 to 18 % fast. The ladder's inner nodes carry the junctions of the off bypass gates and their wiring, which a single RC leaves out.

### Checks at tt

`run.sh` ends with two checks at tt, made by `benches/agree.py`, and fails the run when either is exceeded: the isolation of the worst code by the DFT against the AC run of the same deck (1 dB at most), and the slow edge at `gate` against 2.2 R C from the hand decks (a factor of 1.5 at most). They were added after the run of the tables above, and ran first in `RUN_DIR=/tmp/runs/lead/gatett CORNERS=tt benches/gate/run.sh NETLIST` on the same netlist (2026-12-23), whose figures equal those above:

- isolation: 38.348 dB by the DFT against 38.322 dB by AC, 0.027 dB apart;
- slow edge: 1.428 ns measured against 1.288 ns estimated, a factor of 1.11.

### Step size

The edges and the carrier amplitude do not move with a finer step. At tt, with a step of 1.25 ps in copies of the tt decks run alone by `ngspice -b deck.sp` (2026-12-23), the rise at code 0 went from 128.97 to 128.94 ps and the isolation at code 7 from 38.354 to 38.353 dB.

### Run time

The 57 decks of the clean cell took 16.0 minutes with three ngspice runs at a time on six shared cores, 47 minutes of deck time in all. An edge deck took 49 to 89 s (10 to 18 ms a time point), a carrier deck 33 to 60 s, and the two hand decks 31 s. The 40 isolation decks of the faulty cell took 12.5 minutes. An earlier run of the same decks on a less loaded machine took 13.6 minutes for the clean cell.

## The small_shunt fault

`tests/faults/small_shunt.patch` cuts the shunt NMOS of `uwb_rf_switch` to one minimum finger of 0.15 um. It was applied to a detached copy of the worktree, which was built with `make` and extracted with `signoff run signoff/uwb_timing.toml --only drc,lvs,pex`. LVS and extraction passed there, but DRC failed once in `uwb_gate` (V2.b, Via2 space, at 97.435, 4.7), where the stack of the shunt gate track now meets the Via2 of the smaller switch. The isolation decks then ran on that netlist at every corner (`LABEL=small_shunt PARTS=iso benches/gate/run.sh ...`, 2026-12-23, run folder `/tmp/runs/helper26/final/small_shunt`).

Least isolation over the codes:

| corner | clean (dB) | clean code | small_shunt (dB) | small_shunt code |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 38.35 | 6 | 29.40 | 6 |
| ss, 1.08 V, -40 C, wcs | 37.52 | 6 | 29.42 | 6 |
| ss, 1.08 V, 125 C, wcs | 36.43 | 6 | 29.56 | 6 |
| ff, 1.32 V, -40 C, bcs | 39.46 | 6 | 29.25 | 6 |
| ff, 1.32 V, 125 C, bcs | 37.52 | 7 | 29.12 | 6 |

Isolation of the faulty cell by code (dB):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | worst | worst code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 34.42 | 32.35 | 31.37 | 31.35 | 29.43 | 29.42 | 29.40 | 29.41 | 29.40 | 6 |
| ss, 1.08 V, -40 C, wcs | 33.54 | 32.18 | 31.30 | 31.30 | 29.44 | 29.44 | 29.42 | 29.42 | 29.42 | 6 |
| ss, 1.08 V, 125 C, wcs | 33.69 | 32.34 | 31.45 | 31.44 | 29.59 | 29.58 | 29.56 | 29.56 | 29.56 | 6 |
| ff, 1.32 V, -40 C, bcs | 34.82 | 32.37 | 31.32 | 31.30 | 29.29 | 29.28 | 29.25 | 29.26 | 29.25 | 6 |
| ff, 1.32 V, 125 C, bcs | 29.65 | 29.91 | 29.93 | 29.84 | 29.20 | 29.17 | 29.12 | 29.12 | 29.12 | 6 |

The fault takes the isolation under 30 dB at every corner, by 0.4 to 0.9 dB, so row 4 catches it on the cell. The margin is thin. The design review expected 33 to 35 dB at schematic level and feared the fault would pass (finding R5). On the extracted cell the fault costs 6.9 to 10.2 dB.

## What was not run

- The block `uwb_timing` does not place `uwb_gate`, so none of these figures is a sign-off figure, and `signoff` ran no spec row on them. The drive ahead of `pulse_in` was an ideal pulse, not the block's AND gate and buffer.
- The hand estimate ran only at tt. Every isolation and loss deck runs the AC analysis, but the comparison with the DFT is tabulated for isolation only at tt. Codes 1 to 6 ran only in the isolation decks.
- No mismatch and no cross corners. The wiring capacitance is the one extracted set at every corner, so the `cap` corners of the limits file (wcs, bcs) were not applied.
- The extraction holds no wire resistance, since `uwb_gate` is extracted without `parasitics = "rc"`.
- Insertion loss with a pulse (design review, finding R7) and the side lobe of the gated burst belong to the block's `rf` and `burst` benches.
- The faulty copy was not signed off (its DRC fails), and the fault has no `[[fault]]` entry yet.
