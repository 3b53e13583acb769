# RF bench of the block

`benches/rf.sch` measures the 4 GHz isolation (row 4) and insertion loss (stretch row) of `uwb_timing` with the gate-drive cell `uwb_gate` in place. Its ideal parts are the supply, the digital sources, a 4 GHz sine of 0.4 V peak behind 50 ohm at `rfin` and 50 ohm from `rfout` to ground. The trim pins are tied to 0, sel1 to 0 and sel2 to vdd, so the block makes its longest pulse (trim code 0, k = 7).

Sign-off runs it with this entry:

```toml
[[bench]]
name = "rf"
deck = "build/benches/rf.spice"
post = "bash benches/rf/post.sh"
```

## Deck

| run | din | rsel | carrier | analysis | writes |
| --- | --- | --- | --- | --- | --- |
| off, one a code | low | 0 to 7 | on | transient from the operating point, 2.25 ns at 7.8125 ps | `off_rselK.txt`: `v(rfout)` |
| probe | rises at 0.1 ns | 0 | off | transient, 40 ns at 0.25 ns | `gate_on`, `shunt_off`, `gate_off`, `shunt_on`, `flat_top_lead_ns`, `flat_top_lag_ns` |
| on | rises at 0.1 ns | 0 | on | transient, 8.75 ns at 7.8125 ps | `on.txt`: `v(rfout)` |

- The off runs set each code by altering the three rsel sources, since a reset would parse the block again (1.6 s a code).
- The step puts 32 samples in a carrier period, and each table is linearized before `wrdata`.
- The flat top runs from the later of `gate` at 90 % and `gate_shunt` at 10 % to the earlier of their returns. The deck writes no `on.txt` unless the on window, with its extra period, stays 0.5 ns inside it, and the post then fails for want of the file. This was tried on copies of the tt deck with the window moved to 3 ns and to 14 ns.

## Scripts

| script | does |
| --- | --- |
| `post.sh [RUN_FOLDER]` | runs `benches/carrier.py` over 4 cycles, from 1 ns off and from 7.5 ns on, against the through level of 0.2 V, and prints `isolation_db` (the least code) and `insertion_loss_db`; `PERIODS=1` reads each window one period later |
| `settle.sh RUN_FOLDER...` | compares every figure with its window one period later, 0.1 dB at most (`benches/agree.py`) |
| `ac.sh RUN_FOLDER [OUT_FOLDER]` | reruns the deck of a sign-off run with AC at 4 GHz at each off point, 1 V behind 50 ohm against 0.5 V, and compares with the run's DFT figures by `agreement.py` |
| `agreement.py --db LIMIT POST_LOG AC_LOG` | fails when a code's DFT and AC figures are more than LIMIT apart, when `isolation_db` is not the least code, or when the off state loses no more than the on state |

A RUN_FOLDER is the folder of one corner of a `signoff sim` run, such as `OUT/spec/rf/tt`. `tests/test_rf_agreement.py` tests `agreement.py` on the logs of the tt run below, kept in `tests/fixtures/rf_agreement/`.

## Results

Every figure here comes from `signoff sim -j 1 --out /tmp/runs/rf/final/run_CORNER CONFIG rf --corner CORNER` on the merged netlist `build/merged/uwb_timing.spice` of 2026-12-23, with CONFIG a copy of `signoff/uwb_timing.toml` that adds the entry above.

Isolation at 4 GHz by rsel code (dB):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | isolation | code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 43.44 | 41.26 | 40.27 | 40.25 | 38.38 | 38.36 | 38.34 | 38.35 | 38.34 | 6 |
| ss, 1.08 V, -40 C | 41.69 | 40.24 | 39.36 | 39.35 | 37.55 | 37.54 | 37.52 | 37.52 | 37.52 | 6 |
| ss, 1.08 V, 125 C | 40.60 | 39.16 | 38.27 | 38.25 | 36.45 | 36.44 | 36.42 | 36.42 | 36.42 | 6 |
| ff, 1.32 V, -40 C | 45.09 | 42.56 | 41.50 | 41.47 | 39.50 | 39.48 | 39.46 | 39.46 | 39.46 | 6 |
| ff, 1.32 V, 125 C | 38.08 | 38.33 | 38.34 | 38.24 | 37.61 | 37.57 | 37.52 | 37.52 | 37.52 | 6 |

The least is 36.42 dB at ss, 125 C, 6.4 dB over the limit of 30 dB. The cell alone gave 36.43 dB there (`benches/gate/README.md`).

Insertion loss on the flat top at rsel 0 and where the window stands (ns from the start of the run, din rising at 0.1 ns):

| corner | loss (dB) | flat top from | flat top to | window | lead | lag |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.311 | 3.25 | 14.97 | 7.5 to 8.5 | 4.25 | 6.22 |
| ss, -40 C | 1.586 | 6.36 | 29.96 | 7.5 to 8.5 | 1.14 | 21.21 |
| ss, 125 C | 1.876 | 4.85 | 19.69 | 7.5 to 8.5 | 2.65 | 10.94 |
| ff, -40 C | 1.070 | 1.95 | 11.38 | 7.5 to 8.5 | 5.55 | 2.63 |
| ff, 125 C | 1.391 | 2.08 | 10.40 | 7.5 to 8.5 | 5.42 | 1.65 |

The lead runs from the flat top's start to the window's start, and the lag from the end of the window's extra period (8.75 ns) to the flat top's end. The highest loss is 1.876 dB at ss, 125 C, under the stretch limit of 2 dB. The cell alone, with its pulse held high, gave about 0.02 dB less at each corner.

### Settling

`settle.sh` on the five run folders: all 45 figures lie within 0.0027 dB of their window one period later, the largest at code 3 at ff, 125 C. At tt the largest is 4e-5 dB (code 3), and at ss, 125 C 2e-5 dB (code 4).

### AC at the same off points, tt

`ac.sh /tmp/runs/rf/final/run_tt/spec/rf/tt /tmp/runs/rf/final/ac_tt`:

| rsel | DFT | AC | AC - DFT |
| --- | --- | --- | --- |
| 0 | 43.44 | 42.93 | -0.50 |
| 1 | 41.26 | 41.13 | -0.13 |
| 2 | 40.27 | 40.21 | -0.07 |
| 3 | 40.25 | 40.19 | -0.06 |
| 4 | 38.38 | 38.36 | -0.02 |
| 5 | 38.36 | 38.35 | -0.02 |
| 6 | 38.34 | 38.32 | -0.02 |
| 7 | 38.35 | 38.33 | -0.02 |

At the worst code the two are 0.017 dB apart. Code 0 differs most, as in the cell alone, where a 0.04 V carrier brought the DFT onto the AC figure.

### Step

Copies of the off runs at tt, ss -40 C and ff 125 C, codes 0 and 7, with 8, 16 and 64 samples a period, each run alone by ngspice: against 64 samples the isolation moved by up to 0.016 dB at 32 samples and 0.075 dB at 16, and at 8 samples by up to 0.5 dB and by 0.15 dB between neighbouring windows. The on run at ss, 125 C with 64 samples gave 1.863 dB against 1.876 dB.

### Cost

| corner | time points (off, probe, on) | ngspice (s) | signoff sim (s) |
| --- | --- | --- | --- |
| tt | 8 x 303, 204, 1135 | 48.2 | 51.5 |
| ss, -40 C | 8 x 303, 204, 1135 | 51.6 | 54.9 |
| ss, 125 C | 8 x 303, 203, 1135 | 48.8 | 52.0 |
| ff, -40 C | 8 x 303, 201, 1135 | 55.5 | 59.0 |
| ff, 125 C | 8 x 303, 206, 1135 | 54.5 | 58.0 |

The five corners took 259 s of ngspice and 275 s of `signoff sim`, one thread each, three at a time on cores 4 to 7 while other simulations shared the machine. The log of each run (`run.log`) prints the cumulative time points of the off runs and the statistics of the whole run at its end.

## The small_shunt fault

With `tests/faults/small_shunt.patch` applied to a copy and built with `make`, the bench gives 29.39, 29.41, 29.55, 29.25 and 29.12 dB at tt, ss -40 C, ss 125 C, ff -40 C and ff 125 C (`signoff sim` of the faulted copy, `/tmp/runs/lead/fault_shunt/sim_CORNER`, 2026-12-23), so row 4 fails at every corner by 0.45 to 0.88 dB. Sign-off runs the fault as the `[[fault]]` entry with `fails = "spec:isolation"`.

## What was not run

- No mismatch, and the AC comparison ran at tt only.
- The on state has no AC check, since the block holds the switch on only during a pulse and has no such operating point.
- The probe's edges are taken without the carrier, at a step of 0.25 ns.
