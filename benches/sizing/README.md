# Delay cell sizing

This bench sizes the starved delay cell of `uwb_timing` at schematic level with ngspice and the IHP SG13G2 PSP models. You can regenerate every table below with one command:

```sh
PDK_ROOT=<pdk root> RUN_DIR=<scratch folder> ./run.sh
```

`RUN_DIR` defaults to `run/` here. The script runs 28 transient cases, three ngspice processes at a time, and takes about two minutes with one thread per process. It prints each case as it finishes and writes the tables to `$RUN_DIR/tables.md`. To run one case alone, give `./run.sh case NAME SIZE CORNER TEMP VDD BIAS VB TG KP`, for example `./run.sh case try chosen ss -40 1.08 rails 0 1 1`; BIAS is `rails`, `fixed` or `mirror`, TG is 1 for mux gates on, and KP is 4 for the fault.

## Files

| file | content |
| --- | --- |
| `cell.sp` | stage, unit, mux gate load, buffered line and bias replica |
| `bench.sp` | supplies, stimulus and measurements |
| `sizes.txt` | size sets, width per finger times fingers |
| `run.sh` | writes one deck per case, runs them, builds the tables |

## Bench

- The line is din, one buffer stage with its starving gates at the rails and the stage 2 sizes, then seven units and a dummy eighth unit, so the last unit sees the same load as the others.
- Each tap carries two minimum mux gates (0.15/0.13 um NMOS and PMOS) and 3 fF to ground. The far side of each gate carries one more minimum gate, held off. The gates on the taps are on unless a table says otherwise, since that is the heavier load.
- The unit delay is (t(tap7) - t(tap0))/7 at vdd/2. The buffer inverts, so a rising din makes the taps fall.
- Fully on means vbn = vdd and vbp = 0. The replica bias is an NMOS sized like a stage 1 starving NMOS (4 um) feeding a diode PMOS sized like a stage 1 starving PMOS (8 um); the line sees its vbp through an ideal copy.
- The fault `wide_starving_pfet` multiplies the width of every starving PMOS in the line by four. The replica is left alone.
- A run whose seven-unit delay exceeds a third of its window runs again with a window four times longer.

## Size sets

`plan` holds the plan's sizes with one finger per device, and `plan_fing` the same widths in fingers. `chosen` is the proposal. `equal` gives stage 2 the stage 1 sizes of `chosen`; it is there for comparison only, since the block wants a larger stage 2. `starve3` and `starve5` change the starving ratio of `chosen` from four to three and five, `fanout2` makes stage 2 twice stage 1, and `large` doubles every width of `chosen`.

## Chosen sizes

All devices have L = 0.13 um. The gate width of one unit is 37.5 um.

| device | stage 1 | stage 2 |
| --- | --- | --- |
| inverter NMOS | 0.5 um x 2 | 0.75 um x 2 |
| inverter PMOS | 1 um x 2 | 1.5 um x 2 |
| starving NMOS | 2 um x 2 | 1.5 um x 4 |
| starving PMOS | 2 um x 4 | 2 um x 6 |

## Results

### Sizing steps, fully on, ss, 1.08 V, -40 C, gates on

| size set | gate width per unit (um) | din rise (ps) | din fall (ps) | slower (ps) |
| --- | --- | --- | --- | --- |
| plan | 22.5 | 142.9 | 145.9 | 145.9 |
| plan_fing | 22.5 | 135.4 | 132.4 | 135.4 |
| equal | 30.0 | 116.8 | 116.8 | 116.8 |
| chosen | 37.5 | 110.7 | 111.4 | 111.4 |
| starve3 | 30.0 | 117.2 | 117.6 | 117.6 |
| starve5 | 45.0 | 106.7 | 108.1 | 108.1 |
| fanout2 | 45.0 | 112.7 | 113.8 | 113.8 |
| large | 75.0 | 95.6 | 95.7 | 95.7 |

### Mux gate state, fully on, ss, 1.08 V, -40 C

| size set | gates | din rise (ps) | din fall (ps) | slower (ps) |
| --- | --- | --- | --- | --- |
| plan | on | 142.9 | 145.9 | 145.9 |
| plan | off | 136.0 | 137.9 | 137.9 |
| chosen | on | 110.7 | 111.4 | 111.4 |
| chosen | off | 106.1 | 106.2 | 106.2 |

### Chosen sizes, fully on, over corners

| corner | vdd (V) | temp (C) | din rise (ps) | din fall (ps) | slower (ps) |
| --- | --- | --- | --- | --- | --- |
| ss | 1.08 | -40 | 110.7 | 111.4 | 111.4 |
| ss | 1.08 | 125 | 109.2 | 110.0 | 110.0 |
| tt | 1.20 | 27 | 69.7 | 69.6 | 69.7 |
| ff | 1.32 | -40 | 46.6 | 46.4 | 46.6 |
| ff | 1.32 | 125 | 51.0 | 51.0 | 51.0 |

### Chosen sizes, starved, vbp = vdd - vbn

| corner | vbn (V) | vbp (V) | din rise (ns) | din fall (ns) | faster (ns) |
| --- | --- | --- | --- | --- | --- |
| ss, 1.08 V, -40 C | 0.70 | 0.38 | 0.202 | 0.197 | 0.197 |
| ss, 1.08 V, -40 C | 0.55 | 0.53 | 1.353 | 1.259 | 1.259 |
| ff, 1.32 V, 125 C | 0.70 | 0.62 | 0.068 | 0.067 | 0.067 |
| ff, 1.32 V, 125 C | 0.55 | 0.77 | 0.108 | 0.106 | 0.106 |

### Chosen sizes, vbn sweep with replica vbp, ff, 1.32 V, 125 C

| vbn (V) | vbp (V) | replica current (uA) | din rise (ns) | din fall (ns) | faster (ns) |
| --- | --- | --- | --- | --- | --- |
| 0.250 | 1.074 | 5.01 | 3.186 | 2.975 | 2.975 |
| 0.275 | 1.049 | 7.81 | 2.041 | 1.917 | 1.917 |
| 0.300 | 1.024 | 11.78 | 1.350 | 1.276 | 1.276 |
| 0.325 | 1.000 | 17.13 | 0.925 | 0.879 | 0.879 |
| 0.350 | 0.976 | 23.98 | 0.656 | 0.626 | 0.626 |
| 0.400 | 0.930 | 42.66 | 0.363 | 0.347 | 0.347 |
| 0.450 | 0.886 | 69.13 | 0.224 | 0.215 | 0.215 |
| 0.550 | 0.796 | 151.89 | 0.114 | 0.111 | 0.111 |

### Fault wide_starving_pfet at vbn = 0.316 V, ff, 1.32 V, 125 C

| line | vbp (V) | replica current (uA) | din rise (ns) | din fall (ns) | faster (ns) |
| --- | --- | --- | --- | --- | --- |
| nom | 1.008 | 15.04 | 1.055 | 1.001 | 1.001 |
| fault | 1.008 | 15.04 | 0.575 | 0.581 | 0.575 |

The faster unit drops from 1.001 ns to 0.575 ns (43 %) with the fault.

## Reading the results

- Fingers matter first. The plan sizes drawn as one finger each give 146 ps; the same widths as two or more fingers, sharing the drain, give 135 ps, because the output diffusion roughly halves.
- The fan-out of 2 from stage 1 to stage 2 is too high. The fixed part of the tap load (3 fF of wire and two mux gates) is small next to the gate of the next stage 1, so the tap load grows with the line itself and a larger stage 2 mostly slows stage 1. Equal stages already reach 117 ps, and a fan-out of 1.5 gives 111 ps; `fanout2` is slower with more width.
- The series starving device still costs delay at a starving ratio of four: three, four and five times the inverter width give 118, 111 and 108 ps.
- Self-loading sets the floor. Doubling every width (`large`, 75 um) only reaches 96 ps, because gate and drain loads grow with the drive and the fixed tap load is light.
- At ss, 1.08 V the cell is slightly slower at -40 C than at 125 C, so -40 C is the worst case for the fully-on delay.
- At ff, 125 C, vbn = 0.55 V barely starves the line; a 1 ns unit needs vbn near 0.32 V with about 15 uA in a stage 1 starving NMOS and about 1.5 times that in a stage 2 one. The product of the faster unit delay and the replica current stays near 15 fC from 0.25 V to 0.45 V. At ss, -40 C, vbn = 0.55 V with the mirrored vbp already gives 1.26 ns, so to hold 1 ns across these corners vbn must reach from about 0.32 V to a little above 0.55 V.

## Sizes drawn in the layout

The delay cell generator keeps a stage's starving and inverter devices in one diffusion row, so both have the same width per finger, and the NMOS and PMOS of a kind have the same finger count. Set `layout` spreads the `chosen` widths in that form: the starving devices of both stages take 8 fingers of the inverter's finger width. It is the size set of `cells/uwb_delay_cell.tcl`.

| size set | din rise (ps) | din fall (ps) | slower (ps) |
| --- | --- | --- | --- |
| `chosen` | 110.7 | 111.4 | 111.4 |
| `layout` | 111.2 | 112.6 | 112.6 |

Both rows are at ss, 1.08 V, -40 C, fully on, mux gates on. The `layout` row was made with `./run.sh case st_layout layout ss -40 1.08 rails 0 1 1`.
