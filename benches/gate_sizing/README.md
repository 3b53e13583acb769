# Gate drive sizing

The RF switch of `uwb_timing` has two gates. The series NMOS (48 um, 16 fingers of 3 um) between `rfin` and `rfout` takes its gate `gate` from a chain of inverters and the series ladder. The shunt NMOS (24 um, 8 fingers of 3 um) from `rfout` to `vss` takes `gate_shunt` from a second chain, which carries the inverted pulse, and the shunt ladder. Both ladders get the same code `rsel`. This bench sizes the inverters, the bypass gates and the resistor units at schematic level with ngspice and the kit's PSP and `rppd` models. You can regenerate every table below with one command:

```sh
PDK_ROOT=<pdk root> RUN_DIR=<scratch folder> ./run.sh
```

`RUN_DIR` defaults to `run/` here. The script runs 119 transient cases, three ngspice processes at a time with one thread each, and takes about six minutes. It prints each case as it finishes, writes the tables to `$RUN_DIR/tables.md`, and exits with 1 if any case lacks a figure or leaves a gate unsettled. To run one case alone, give `./run.sh case NAME DRIVER ORDER BYPASS L BODIES CORNER RSEL [WIRE [SHUNT_L]]`, for example `./run.sh case try p48 124 28/20/12 1.5 1 ff_cold 7`. `STEPS` sets the step count of a run (5000 by default).

## Chosen sizes

All MOS devices have L = 0.13 um. Every inverter has the form of `uwb_inverter`, so the `delay_cell` primitive draws it with `bias rails`. An inverter of F fingers is an inverter NMOS of 0.75 um x F in series with a starving NMOS of 0.75 um x 4F whose gate is at `vdd`, and the same for the PMOS with 1.5 um fingers and the starving gate at `vss`. Each row has one dummy at each end.

| path | inverters from `pulse_in`, fingers |
| --- | --- |
| input, shared | 1 (as `uwb_inverter_small`) |
| series, to the series ladder | 4, 16, 48 |
| shunt, to the shunt ladder | 2, 6, 12, 24 |

The series gate sees four inversions from `pulse_in` and the shunt gate five. The shunt chain has four stages after the input, one more than the series chain, which keeps its taper close to the series one.

| ladder | unit | bypass fingers, segments of 1, 2, 4 units | bypass NMOS / PMOS widths |
| --- | --- | --- | --- |
| series | 1 body, 0.5 um x 1.5 um | 28, 20, 12 | 21/42, 15/30, 9/18 um |
| shunt | 2 bodies, 0.5 um x 1.5 um | 14, 10, 6 | 10.5/21, 7.5/15, 4.5/9 um |

The segments run 1, 2, 4 units from the driver to the gate, and each is bypassed by a transmission gate whose NMOS gate is high for bypass. Code 0 bypasses all three, and code 7 inserts all seven units. The bypass gates are graded, with the widest next to the driver. The shunt ladder has twice the series unit and half the bypass fingers, as the width ratio of the switches asks. The shunt bodies of 1.3 um that the section on R6 proposes are not part of this set.

The drive holds 1271 um of gate width (113 fingers of 11.25 um), of which the starving devices take 1017 um. The bypass gates add 135 um in the series ladder and 68 um in the shunt ladder.

## Bench

| file | content |
| --- | --- |
| `cell.sp` | inverters with even and odd finger counts, bypass gate, RF switch |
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
- The step is limited to 5 ps. At 20000 steps the slower edge at code 0, ss, 125 C moved from 183.8 to 183.7 ps (`STEPS=20000 ./run.sh case steps20000 p48 124 28/20/12 1.5 1 ss_hot 0`, 2026-12-23).

| corner | process | vdd (V) | temp (C) | `rppd` |
| --- | --- | --- | --- | --- |
| `tt` | tt | 1.20 | 27 | typ |
| `ss_cold`, `ss_hot` | ss | 1.08 | -40, 125 | wcs |
| `ff_cold`, `ff_hot` | ff | 1.32 | -40, 125 | bcs |

## Results

Every table in this section was made by `./run.sh` on 2026-12-23 (run folder `/tmp/runs/helper23/final2`).

### Step 1: bypass gates and driver

The fast edge is the slower of the rise and the fall at `gate` at code 0, ss, 1.08 V, 125 C, with the ladder units of step 2 in place. The driver sets are in `sizes.txt`, named by the fingers of the last series inverter, with a taper of three to four.

Slower edge in ps, equal bypass gates (`./run.sh`, 2026-12-23):

| bypass fingers | p16 | p32 | p48 | p64 |
| --- | --- | --- | --- | --- |
| 4 | 372.0 | 346.3 | 335.1 | 334.1 |
| 8 | 299.0 | 262.9 | 247.4 | 245.9 |
| 12 | 283.3 | 237.0 | 217.7 | 215.3 |
| 16 | 284.8 | 228.1 | 205.2 | 201.5 |
| 20 | 293.7 | 226.4 | 200.0 | 194.9 |
| 24 | 306.6 | 228.5 | 198.7 | 192.0 |
| 32 | 338.6 | 238.6 | 201.8 | 191.9 |

Graded bypass gates, fingers from the driver to the gate (`./run.sh`, 2026-12-23):

| driver | bypass fingers | gate rise (ps) | gate fall (ps) | slower (ps) |
| --- | --- | --- | --- | --- |
| p32 | 24/16/12 | 212.9 | 170.5 | 212.9 |
| p32 | 28/20/12 | 209.8 | 168.5 | 209.8 |
| p32 | 32/24/16 | 211.8 | 172.2 | 211.8 |
| p32 | 36/24/12 | 209.1 | 169.1 | 209.1 |
| p48 | 24/16/12 | 189.1 | 149.5 | 189.1 |
| p48 | 28/20/12 | 183.8 | 145.4 | 183.8 |
| p48 | 32/24/16 | 182.2 | 145.6 | 182.2 |
| p48 | 36/24/12 | 179.8 | 142.6 | 179.8 |

An on bypass gate puts its whole channel capacitance on the path, and at code 0 all three are on in series. So wider gates lower the resistance but add as much load. For p32 and p48 the edge is best at 20 to 24 fingers (15 to 18 um NMOS) and slows beyond, as the plan warned. With equal gates only p48 and p64 come near 0.20 ns. Grading helps at no cost in width, because the gate next to the driver carries the charge of everything after it, while the one next to the switch carries only the switch gate. p48 with 28/20/12 gives 183.8 ps, 16 ps better than equal gates of 20 fingers, which have the same total width. With equal gates p64 gains under 10 ps over p48 for a third more drive, so it is not taken.

### Step 2: resistor unit

The slow edge is the faster of the rise and the fall at `gate` at code 7, ff, 1.32 V, bcs, with the sizes of step 1 (`./run.sh`, 2026-12-23):

| l (um) | ladder at -40 C (kohm) | -40 C rise (ns) | -40 C fall (ns) | 125 C rise (ns) | 125 C fall (ns) | faster at the worse corner (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| 1.0 | 4.21 | 1.042 | 0.894 | 1.019 | 0.890 | 0.890 |
| 1.1 | 4.53 | 1.120 | 0.961 | 1.098 | 0.960 | 0.960 |
| 1.2 | 4.84 | 1.198 | 1.027 | 1.177 | 1.029 | 1.027 |
| 1.3 | 5.16 | 1.276 | 1.094 | 1.257 | 1.098 | 1.094 |
| 1.4 | 5.48 | 1.354 | 1.161 | 1.336 | 1.168 | 1.161 |
| 1.5 | 5.80 | 1.432 | 1.228 | 1.415 | 1.237 | 1.228 |
| 1.6 | 6.11 | 1.510 | 1.295 | 1.495 | 1.307 | 1.295 |
| 1.7 | 6.43 | 1.588 | 1.362 | 1.574 | 1.376 | 1.362 |

The fall is the faster edge. The two temperatures lie within 10 ps of each other, and -40 C is the worse at the chosen length. One body of 1.5 um per unit gives 1.228 ns, inside the aim of 1.15 to 1.3 ns, and the body is well under the 3.3 um that the layout row allows. The ladder needs only 5.8 kohm at bcs, -40 C, not the 8 kohm of the plan, because the off bypass gates hang their junction and overlap capacitance on the inner nodes of the ladder.

### Step 3: chosen sizes over corners

Edges at both gates (`./run.sh`, 2026-12-23):

| corner | rsel | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 0 | 0.127 | 0.095 | 0.131 | 0.098 |
| ss, 1.08 V, -40 C, wcs | 0 | 0.176 | 0.137 | 0.183 | 0.143 |
| ss, 1.08 V, 125 C, wcs | 0 | 0.184 | 0.145 | 0.191 | 0.152 |
| ff, 1.32 V, -40 C, bcs | 0 | 0.087 | 0.071 | 0.089 | 0.074 |
| ff, 1.32 V, 125 C, bcs | 0 | 0.097 | 0.087 | 0.099 | 0.090 |
| tt, 1.20 V, 27 C, typ | 7 | 1.494 | 1.278 | 1.689 | 1.473 |
| ss, 1.08 V, -40 C, wcs | 7 | 1.564 | 1.331 | 1.777 | 1.544 |
| ss, 1.08 V, 125 C, wcs | 7 | 1.564 | 1.347 | 1.779 | 1.562 |
| ff, 1.32 V, -40 C, bcs | 7 | 1.432 | 1.228 | 1.610 | 1.406 |
| ff, 1.32 V, 125 C, bcs | 7 | 1.415 | 1.237 | 1.594 | 1.416 |

At `gate` the fast figure is 0.184 ns (ss, 125 C) against the limit of 0.25 ns, and the slow figure is 1.228 ns (ff, -40 C) against the limit of 1.0 ns. The rise is the slower edge at every corner, partly because near the top of the rise only the PMOS of each bypass gate still conducts.

Ladder resistance at code 7 (`./run.sh`, 2026-12-23):

| corner | series (kohm) | shunt (kohm) | shunt with 1.3 um bodies (kohm) |
| --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 6.31 | 12.62 | 11.20 |
| ss, 1.08 V, -40 C, wcs | 6.85 | 13.70 | 12.15 |
| ss, 1.08 V, 125 C, wcs | 6.87 | 13.74 | 12.15 |
| ff, 1.32 V, -40 C, bcs | 5.80 | 11.59 | 10.32 |
| ff, 1.32 V, 125 C, bcs | 5.78 | 11.56 | 10.26 |

Switching times from `pulse_in` at vdd/2 (`./run.sh`, 2026-12-23):

| corner | rsel | gate on (ns) | shunt off (ns) | gate off (ns) | shunt on (ns) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 0 | 0.306 | 0.328 | 0.321 | 0.332 |
| ss, 1.08 V, -40 C, wcs | 0 | 0.480 | 0.517 | 0.503 | 0.519 |
| ss, 1.08 V, 125 C, wcs | 0 | 0.470 | 0.507 | 0.489 | 0.505 |
| ff, 1.32 V, -40 C, bcs | 0 | 0.211 | 0.228 | 0.219 | 0.225 |
| ff, 1.32 V, 125 C, bcs | 0 | 0.229 | 0.248 | 0.234 | 0.240 |
| tt, 1.20 V, 27 C, typ | 7 | 0.733 | 0.919 | 0.844 | 0.828 |
| ss, 1.08 V, -40 C, wcs | 7 | 0.891 | 1.112 | 1.026 | 1.002 |
| ss, 1.08 V, 125 C, wcs | 7 | 0.898 | 1.102 | 1.011 | 1.006 |
| ff, 1.32 V, -40 C, bcs | 7 | 0.638 | 0.801 | 0.730 | 0.714 |
| ff, 1.32 V, 125 C, bcs | 7 | 0.658 | 0.810 | 0.734 | 0.731 |

### Trim law

Edges at tt, 1.20 V, 27 C for every code (`./run.sh`, 2026-12-23):

| rsel | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |
| --- | --- | --- | --- | --- |
| 0 | 0.127 | 0.095 | 0.131 | 0.098 |
| 1 | 0.542 | 0.478 | 0.589 | 0.524 |
| 2 | 0.659 | 0.575 | 0.733 | 0.647 |
| 3 | 0.991 | 0.872 | 1.099 | 0.979 |
| 4 | 0.787 | 0.665 | 0.893 | 0.770 |
| 5 | 1.079 | 0.908 | 1.212 | 1.042 |
| 6 | 1.223 | 1.042 | 1.388 | 1.206 |
| 7 | 1.494 | 1.278 | 1.689 | 1.473 |

The law is not monotonic. Code 4 is faster than code 3, because at code 3 the bypass gate of the 4-unit segment is on and its channel capacitance sits behind three units, while at code 4 the two on gates sit next to the driver. The order of the segments moves the fold but does not remove it. Gate fall at tt for each order, segments listed from the driver, with the bypass fingers 28/20/12 kept in place from the driver (`./run.sh`, 2026-12-23):

| rsel | 124 | 142 | 214 | 241 | 412 | 421 |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.095 | 0.094 | 0.095 | 0.093 | 0.094 | 0.093 |
| 1 | 0.478 | 0.478 | 0.314 | 0.191 | 0.311 | 0.191 |
| 2 | 0.575 | 0.345 | 0.891 | 0.891 | 0.345 | 0.566 |
| 3 | 0.872 | 0.634 | 0.987 | 0.897 | 0.529 | 0.609 |
| 4 | 0.665 | 1.095 | 0.665 | 1.090 | 1.722 | 1.722 |
| 5 | 0.908 | 1.375 | 0.838 | 1.076 | 1.721 | 1.667 |
| 6 | 1.042 | 1.203 | 1.233 | 1.693 | 1.747 | 1.928 |
| 7 | 1.278 | 1.451 | 1.355 | 1.625 | 1.756 | 1.849 |

Only 412 is monotonic, and it steps by 3.3 from code 3 to code 4 and hardly at all from 4 to 7. Above code 1, 214, 241 and 421 each jump by 2.8 or more between neighbouring codes, and 142 folds twice. The order 124 folds once (0.76 from code 3 to 4) and otherwise steps by 1.52 at most, so it stays. If the shaping code of the `burst` bench needs a monotonic code, the codes have to be remapped in the block.

### Matching of the two gates (R6)

With the shunt unit at twice the series unit, the shunt edges are 2 to 5 % slower than the like edges at `gate` at code 0, and 12 to 16 % slower at code 7. The 10 fF of wire is the same on both gates, though the shunt gate is half the size, and each shunt unit has two bodies with their own parasitics. Shunt bodies of 1.3 um (a shunt unit of 1.73 times the series unit) bring code 7 within 3 % (`./run.sh`, 2026-12-23):

| corner | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C, typ | 1.494 | 1.278 | 1.498 | 1.306 |
| ss, 1.08 V, -40 C, wcs | 1.564 | 1.331 | 1.575 | 1.368 |
| ss, 1.08 V, 125 C, wcs | 1.564 | 1.347 | 1.572 | 1.379 |
| ff, 1.32 V, -40 C, bcs | 1.432 | 1.228 | 1.432 | 1.251 |
| ff, 1.32 V, 125 C, bcs | 1.415 | 1.237 | 1.413 | 1.255 |

The switching times show the shunt lagging the series gate by 0.15 to 0.22 ns when the pulse starts at code 7, and leading it by under 0.03 ns when the pulse ends. At code 0 the two gates cross within 0.04 ns of each other.

### Wiring capacitance

Edges at `gate` with other wire loads on both gates (`./run.sh`, 2026-12-23):

| wire (fF) | slower edge, rsel 0, ss, 125 C (ps) | faster edge, rsel 7, ff, -40 C (ns) |
| --- | --- | --- |
| 0 | 174.1 | 1.103 |
| 10 | 183.8 | 1.228 |
| 20 | 193.5 | 1.354 |
| 40 | 213.5 | 1.605 |

Each 10 fF adds about 10 ps to the fast edge and 0.125 ns to the slow edge. The fast edge stays under 0.25 ns up to 40 fF. The match of the two gates depends on the wire more than the edges do, since the same wire is a larger share of the shunt gate.

## What was not run

- No extracted netlist and no layout. The wire at the gates is the assumed 10 fF, and the drive and inner ladder nodes carry no wire at all.
- No carrier. Isolation and insertion loss with these sizes are for the `rf` bench.
- The block's AND gate and buffers ahead of `pulse_in` are replaced by the ideal pulse and one small inverter.
- No mismatch and no cross corners (ff at 1.08 V, ss with bcs resistors, ff with wcs resistors).
- The shunt bodies of 1.3 um were run at code 7 only, and codes 1 to 6 only at tt.
