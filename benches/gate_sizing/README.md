# Gate drive sizing

The RF switch of `uwb_timing` has two gates. The series NMOS (48 um, 16 fingers of 3 um) between `rfin` and `rfout` takes its gate `gate` from a chain of inverters and the series ladder. The shunt NMOS (24 um, 8 fingers of 3 um) from `rfout` to `vss` takes `gate_shunt` from a second chain, which carries the inverted pulse, and the shunt ladder. Both ladders get the same code `rsel`. This bench sizes the inverters, the bypass gates and the resistor units at schematic level with ngspice and the kit's PSP and `rppd` models. You can regenerate every table below with one command:

```sh
PDK_ROOT=<pdk root> RUN_DIR=<scratch folder> ./run.sh
```

`RUN_DIR` defaults to `run/` here. The script runs 140 transient cases, three ngspice processes at a time with one thread each, and takes about seven minutes. It prints each case as it finishes, writes the tables to `$RUN_DIR/tables.md`, and exits with 1 if any case lacks a figure or leaves a gate unsettled. To run one case alone, give `./run.sh case NAME DRIVER ORDER BYPASS L BODIES CORNER RSEL [WIRE [SHUNT_L]]`, for example `./run.sh case try q40 124 20 1.3 1 ff_cold 7 10 1.15`. `STEPS` sets the step count of a run (5000 by default).

## Chosen sizes

All MOS devices have L = 0.13 um. Every inverter is a plain stage of the `delay_cell` primitive (`bias rails`, no starving devices): an NMOS of 0.75 um x F and a PMOS of 1.5 um x F, with one dummy at each row end.

| path | inverters from `pulse_in`, fingers | cell |
| --- | --- | --- |
| input, shared | 1 | `uwb_inverter_plain` |
| series, to the series ladder | 4, 14, 40 | `uwb_gate_drive_series` |
| shunt, to the shunt ladder | 2, 6, 12, 20 | `uwb_gate_drive_shunt` |

The series gate sees four inversions from `pulse_in` and the shunt gate five. The shunt chain has four stages after the input, one more than the series chain, which keeps its taper close to the series one.

| ladder | unit | bypass fingers, each of the three gates | bypass NMOS / PMOS widths | cell |
| --- | --- | --- | --- | --- |
| series | 1 body, 0.5 um x 1.3 um | 20 | 15/30 um | `uwb_ladder_series` |
| shunt | 2 bodies, 0.5 um x 1.15 um | 10 | 7.5/15 um | `uwb_ladder_shunt` |

The segments run 1, 2, 4 units from the driver to the gate, and each is bypassed by a transmission gate whose NMOS gate is high for bypass. Code 0 bypasses all three, and code 7 inserts all seven units. The shunt ladder has half the bypass fingers, as the width ratio of the switches asks, and a unit of about 1.8 times the series one (10.1 against 5.6 kohm at tt), which matches the two gates at code 7 (section "Matching of the two gates").

## Bench

| file | content |
| --- | --- |
| `cell.sp` | starved and plain inverters with even and odd finger counts, bypass gate, RF switch |
| `bench.sp` | supplies, code, stimulus, ladders, switch, measurements |
| `sizes.txt` | driver size sets, fingers per inverter |
| `run.sh` | writes the drive and ladder subckts and one deck per case, runs them, builds the tables |

- `pulse_in` is an ideal pulse from 0 to vdd with 50 ps edges. It rises at 3 ns, so the circuit starts from a settled state, and stays high for 10 ns, so every code settles.
- `run.sh` writes the drive and the ladders into each deck, because the finger parity decides where the second dummy sits and the body count decides the ladder netlist. An odd inverter has its second dummy on the output.
- Each ladder body is the kit's `rppd` with w = 0.5 um, b = 0 and its substrate terminal at `vss`.
- `rfin` and `rfout` each have 50 ohm to ground and the carrier is off.
- `gate` and `gate_shunt` each carry 10 fF to ground (parameter `cwire`), a stand-in for the wire that extraction adds.
- Edges are measured by `.meas` between 10 % and 90 % of vdd. When `pulse_in` rises, `gate` rises and `gate_shunt` falls. Switching times run from `pulse_in` at vdd/2 to each gate at vdd/2.
- A case counts as unsettled if a gate is more than 1 % of vdd from its rail at the end of the pulse or of the run.
- A copy of each ladder with every bypass gate off carries 0.1 V, which gives the ladder resistance at code 7.
- The step is limited to 5 ps. At 20000 steps the slower edge at code 0, ss, 125 C of an earlier size set moved from 183.8 to 183.7 ps (`STEPS=20000 ./run.sh case steps20000 p48 124 28/20/12 1.5 1 ss_hot 0`, 2026-12-23).

| corner | process | vdd (V) | temp (C) | `rppd` |
| --- | --- | --- | --- | --- |
| `tt` | tt | 1.20 | 27 | typ |
| `ss_cold`, `ss_hot` | ss | 1.08 | -40, 125 | wcs |
| `ff_cold`, `ff_hot` | ff | 1.32 | -40, 125 | bcs |

## Results

Every table in this section was made by `./run.sh`, 2026-12-23, run folder `/tmp/runs/lead/gsfull`.

### Step 1: bypass gates and driver

The fast edge is the slower of the rise and the fall at `gate` at code 0, ss, 1.08 V, 125 C. The driver sets are in `sizes.txt`, named by the fingers of the last series inverter. Sets `p16` to `p64` are in the form of `uwb_inverter`, with four times the inverter fingers in starving devices whose gates sit at the rails. Sets `q32` to `q48` are plain inverters.

Slower edge in ps, equal bypass gates:

| bypass fingers | p16 | p32 | p48 | p64 | q32 | q40 | q48 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 4 | 361.0 | 335.4 | 324.3 | 323.5 | 323.1 | 319.8 | 317.8 |
| 8 | 293.9 | 258.1 | 242.6 | 241.2 | 241.1 | 236.5 | 233.6 |
| 12 | 280.1 | 234.0 | 214.7 | 212.3 | 213.8 | 207.7 | 203.9 |
| 16 | 282.4 | 225.9 | 203.0 | 199.3 | 203.0 | 195.4 | 190.6 |
| 20 | 291.8 | 224.6 | 198.3 | 193.2 | 199.5 | 190.3 | 184.4 |
| 24 | 304.9 | 227.0 | 197.2 | 190.6 | 199.6 | 188.8 | 181.9 |
| 32 | 337.4 | 237.5 | 200.7 | 190.9 | 205.9 | 191.7 | 182.6 |

Graded bypass gates, fingers from the driver to the gate, starved drivers:

| driver | bypass fingers | gate rise (ps) | gate fall (ps) | slower (ps) |
| --- | --- | --- | --- | --- |
| p32 | 24/16/12 | 211.2 | 169.3 | 211.2 |
| p32 | 28/20/12 | 208.3 | 167.6 | 208.3 |
| p32 | 32/24/16 | 210.7 | 171.4 | 210.7 |
| p32 | 36/24/12 | 208.0 | 168.2 | 208.0 |
| p48 | 24/16/12 | 187.5 | 148.3 | 187.5 |
| p48 | 28/20/12 | 182.4 | 144.4 | 182.4 |
| p48 | 32/24/16 | 181.1 | 144.7 | 181.1 |
| p48 | 36/24/12 | 178.8 | 141.8 | 178.8 |

An on bypass gate puts its whole channel capacitance on the path, and at code 0 all three are on in series. So wider gates lower the resistance but add as much load, and past about 24 fingers (18 um NMOS) the edge slows again. A plain inverter carries none of the starving width, so `q40` (40 fingers, 30 um NMOS in the last stage) is 8 ps faster than `p48` with equal gates of 20 fingers. Grading the bypass gates gains about 16 ps at the same total width. The ladder primitive draws three equal gates, so the chosen set is `q40` with 20 fingers each, at 190.3 ps.

### Step 2: resistor unit

The slow edge is the faster of the rise and the fall at `gate` at code 7, ff, 1.32 V, bcs, with the sizes of step 1:

| l (um) | ladder at -40 C (kohm) | -40 C rise (ns) | -40 C fall (ns) | 125 C rise (ns) | 125 C fall (ns) | faster at the worse corner (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| 1.0 | 4.21 | 1.145 | 0.993 | 1.121 | 0.989 | 0.989 |
| 1.1 | 4.53 | 1.231 | 1.067 | 1.209 | 1.066 | 1.066 |
| 1.2 | 4.84 | 1.316 | 1.141 | 1.296 | 1.143 | 1.141 |
| 1.3 | 5.16 | 1.402 | 1.216 | 1.383 | 1.221 | 1.216 |
| 1.4 | 5.48 | 1.488 | 1.290 | 1.471 | 1.298 | 1.290 |
| 1.5 | 5.80 | 1.574 | 1.364 | 1.559 | 1.375 | 1.364 |
| 1.6 | 6.11 | 1.659 | 1.439 | 1.646 | 1.452 | 1.439 |
| 1.7 | 6.43 | 1.745 | 1.514 | 1.734 | 1.530 | 1.514 |

The fall is the faster edge, and the two temperatures lie within 10 ps of each other. One body of 1.3 um per unit gives 1.216 ns, about 0.2 ns over the limit, which is left for the spread that extraction adds in either direction. The ladder needs only 5.2 kohm at bcs, -40 C, not the 8 kohm of the plan, because the off bypass gates hang their junction and overlap capacitance on the inner nodes of the ladder.

### Step 3: chosen sizes over corners

Edges at both gates:

| corner | rsel | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 0 | 0.132 | 0.101 | 0.137 | 0.104 |
| ss, 1.08 V, -40 C, wcs | 0 | 0.182 | 0.145 | 0.188 | 0.151 |
| ss, 1.08 V, 125 C, wcs | 0 | 0.190 | 0.154 | 0.197 | 0.160 |
| ff, 1.32 V, -40 C, bcs | 0 | 0.091 | 0.076 | 0.093 | 0.079 |
| ff, 1.32 V, 125 C, bcs | 0 | 0.101 | 0.093 | 0.103 | 0.096 |
| tt, 1.20 V, 27 C, typ | 7 | 1.467 | 1.270 | 1.482 | 1.303 |
| ss, 1.08 V, -40 C, wcs | 7 | 1.543 | 1.331 | 1.565 | 1.373 |
| ss, 1.08 V, 125 C, wcs | 7 | 1.541 | 1.344 | 1.559 | 1.381 |
| ff, 1.32 V, -40 C, bcs | 7 | 1.402 | 1.216 | 1.415 | 1.245 |
| ff, 1.32 V, 125 C, bcs | 7 | 1.383 | 1.220 | 1.393 | 1.245 |

At `gate` the fast figure is 0.190 ns (ss, 125 C) against the limit of 0.25 ns, and the slow figure is 1.216 ns (ff, -40 C) against the limit of 1.0 ns. The rise is the slower edge at every corner, partly because near the top of the rise only the PMOS of each bypass gate still conducts.

Ladder resistance at code 7, the shunt column with its chosen 1.15 um bodies:

| corner | series (kohm) | shunt (kohm) | shunt with 1.3 um bodies (kohm) |
| --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 5.60 | 10.14 | 11.20 |
| ss, 1.08 V, -40 C, wcs | 6.08 | 10.99 | 12.15 |
| ss, 1.08 V, 125 C, wcs | 6.07 | 10.95 | 12.15 |
| ff, 1.32 V, -40 C, bcs | 5.16 | 9.37 | 10.32 |
| ff, 1.32 V, 125 C, bcs | 5.13 | 9.28 | 10.25 |

Switching times from `pulse_in` at vdd/2:

| corner | rsel | gate on (ns) | shunt off (ns) | gate off (ns) | shunt on (ns) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 0 | 0.264 | 0.289 | 0.275 | 0.288 |
| ss, 1.08 V, -40 C, wcs | 0 | 0.413 | 0.454 | 0.428 | 0.448 |
| ss, 1.08 V, 125 C, wcs | 0 | 0.406 | 0.446 | 0.418 | 0.437 |
| ff, 1.32 V, -40 C, bcs | 0 | 0.183 | 0.201 | 0.188 | 0.196 |
| ff, 1.32 V, 125 C, bcs | 0 | 0.198 | 0.218 | 0.201 | 0.208 |
| tt, 1.20 V, 27 C, typ | 7 | 0.683 | 0.793 | 0.779 | 0.715 |
| ss, 1.08 V, -40 C, wcs | 7 | 0.816 | 0.955 | 0.931 | 0.860 |
| ss, 1.08 V, 125 C, wcs | 7 | 0.825 | 0.947 | 0.921 | 0.863 |
| ff, 1.32 V, -40 C, bcs | 7 | 0.599 | 0.694 | 0.682 | 0.620 |
| ff, 1.32 V, 125 C, bcs | 7 | 0.615 | 0.699 | 0.682 | 0.630 |

### Trim law

Edges at tt, 1.20 V, 27 C for every code:

| rsel | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |
| --- | --- | --- | --- | --- |
| 0 | 0.132 | 0.101 | 0.137 | 0.104 |
| 1 | 0.525 | 0.465 | 0.519 | 0.463 |
| 2 | 0.691 | 0.607 | 0.689 | 0.610 |
| 3 | 1.016 | 0.903 | 1.007 | 0.902 |
| 4 | 0.776 | 0.662 | 0.791 | 0.685 |
| 5 | 1.043 | 0.889 | 1.054 | 0.913 |
| 6 | 1.211 | 1.043 | 1.229 | 1.075 |
| 7 | 1.467 | 1.270 | 1.482 | 1.303 |

The law is not monotonic. Code 4 is faster than code 3, because at code 3 the bypass gate of the 4-unit segment is on and its channel capacitance sits behind three units, while at code 4 the two on gates sit next to the driver. The order of the segments moves the fold but does not remove it. Gate fall at tt for each order, segments listed from the driver:

| rsel | 124 | 142 | 214 | 241 | 412 | 421 |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.101 | 0.101 | 0.101 | 0.102 | 0.101 | 0.102 |
| 1 | 0.465 | 0.467 | 0.329 | 0.195 | 0.327 | 0.195 |
| 2 | 0.607 | 0.347 | 0.862 | 0.866 | 0.347 | 0.603 |
| 3 | 0.903 | 0.615 | 0.988 | 0.851 | 0.532 | 0.622 |
| 4 | 0.662 | 1.165 | 0.662 | 1.162 | 1.662 | 1.664 |
| 5 | 0.889 | 1.448 | 0.835 | 1.100 | 1.703 | 1.565 |
| 6 | 1.043 | 1.221 | 1.191 | 1.768 | 1.649 | 1.940 |
| 7 | 1.270 | 1.462 | 1.327 | 1.629 | 1.687 | 1.793 |

No order is monotonic with these gates. The order 412 comes closest, but it steps by 3.1 from code 3 to code 4, hardly moves from 4 to 7 and folds at code 6. The order 124 folds once (0.73 from code 3 to 4) and above code 1 otherwise steps by 1.49 at most, so it stays. If the shaping code of the `burst` bench needs a monotonic code, the codes have to be remapped in the block.

### Matching of the two gates (R6)

The table below gives the shunt unit at twice the series unit (1.3 um bodies). The shunt edges at code 7 are then 11 to 14 % slower than the like edges at `gate`. The 10 fF of wire is the same on both gates, though the shunt gate is half the size, and each shunt unit has two bodies with their own parasitics. The chosen 1.15 um bodies bring code 7 within 3.2 % (table of step 3).

| corner | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 1.467 | 1.270 | 1.638 | 1.441 |
| ss, 1.08 V, -40 C, wcs | 1.543 | 1.331 | 1.730 | 1.519 |
| ss, 1.08 V, 125 C, wcs | 1.541 | 1.344 | 1.729 | 1.532 |
| ff, 1.32 V, -40 C, bcs | 1.402 | 1.216 | 1.559 | 1.372 |
| ff, 1.32 V, 125 C, bcs | 1.383 | 1.221 | 1.540 | 1.377 |

At code 7 the shunt lags the series gate by 0.08 to 0.14 ns when the pulse starts and leads it by 0.05 to 0.07 ns when it ends. At code 0 the two gates cross within 0.05 ns of each other.

### Wiring capacitance

Edges at `gate` with other wire loads on both gates:

| wire (fF) | slower edge, rsel 0, ss, 125 C (ps) | faster edge, rsel 7, ff, -40 C (ns) |
| --- | --- | --- |
| 0 | 181.2 | 1.104 |
| 10 | 190.3 | 1.216 |
| 20 | 199.4 | 1.327 |
| 40 | 217.9 | 1.551 |

Each 10 fF adds about 9 ps to the fast edge and 0.11 ns to the slow edge. The fast edge stays under 0.25 ns up to 40 fF. The match of the two gates depends on the wire more than the edges do, since the same wire is a larger share of the shunt gate.

## What was not run

- No extracted netlist. The wire at the gates is the assumed 10 fF, and the drive and inner ladder nodes carry no wire at all. The cells of these sizes stand in the signed-off cell `uwb_gate`, whose extraction the gate characterisation will measure.
- No carrier. Isolation and insertion loss with these sizes are for the `rf` bench.
- The block's AND gate and buffers ahead of `pulse_in` are replaced by the ideal pulse.
- No mismatch and no cross corners (ff at 1.08 V, ss with bcs resistors, ff with wcs resistors).
- Codes 1 to 6 ran only at tt.
