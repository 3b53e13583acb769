Delay line
==========

The ``uwb_timing`` delay line is a ``uwb_inverter`` buffer followed by eight
``uwb_delay_cell`` units, with taps ``tap0`` (the output of the first unit) to
``tap7``. The first unit gives tap0 the same starved edge as the other taps,
for the muxes (document "Muxes and AND gate").
The starving gates of every unit are driven by the trim bias DAC, which sets
vbn and vbp from the code ``trim[2:0]``. Code 0 is the slowest and code 7 is
fully on. The pulse width is k unit delays, with k = sel2 - sel1, plus an
offset from the mux and gate paths (document "uwb_timing datasheet").

Trim bias DAC
-------------

A ``rppd`` resistor from vdd feeds an NMOS diode at ``ref``. The diode has an
always-on unit leg and a scaling leg that conducts while b2 is 0, so bit 2
divides the output current by about eight. NMOS output legs of 1, 0.67 (b0)
and 2.33 (b1) units, each switched at its source, sum into a PMOS diode that
sets vbp. A PMOS copy feeds an NMOS diode that sets vbn. Both diodes are cut by
three parallel switches when all bits are 1, and code 7 then pulls vbp to vss
and vbn to vdd. The complements b0b, b1b and b2b come from three
``uwb_inverter`` instances inside the DAC.

The sizes, the schematic-level bench, the per-code tables and the earlier
attempts are in the document "Trim bias DAC", sections "Chosen sizes",
"Results" and "First attempt". The DAC draws 3.3 to 6.0 uA at code 7 and at
most 47 uA at code 6.

Unit delay over codes
---------------------

The unit delay is (t(tap7) - t(tap0)) / 7 at vdd/2. Code 0 is the faster of the
two ``din`` edges and code 7 the slower, and the step is the larger ratio
delay(c) / delay(c + 1) of the two edges. The table was made with
``PDK_ROOT=/opt/pdk RUN_DIR=/tmp/runs/biasdoc benches/bias/run.sh`` on
2026-12-22, at schematic level with the mux gates on. The bias current is the
DAC's own supply current at codes 0, 6 and 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (ns)
     - Code 7 (ps)
     - Worst step, codes 0 to 6
     - Step 6 to 7
     - Bias current (uA)
   * - tt, 1.2 V, 27 C
     - 1.223
     - 70.1
     - 1.73
     - 1.91
     - 7.4 / 33.9 / 4.5
   * - ss, 1.08 V, -40 C
     - 2.327
     - 112.6
     - 1.74
     - 1.96
     - 5.2 / 22.9 / 3.3
   * - ss, 1.08 V, 125 C
     - 1.546
     - 111.0
     - 1.69
     - 1.72
     - 5.8 / 24.1 / 3.3
   * - ff, 1.32 V, -40 C
     - 0.914
     - 46.6
     - 1.76
     - 2.06
     - 9.8 / 47.3 / 6.0
   * - ff, 1.32 V, 125 C
     - 0.909
     - 51.3
     - 1.81
     - 1.85
     - 10.3 / 45.9 / 5.9

Code 0 is 0.8 ns or more at every corner, with 0.909 ns at ff, 125 C the
least, and code 7 is 0.15 ns or less, with 112.6 ps at ss, -40 C the most. The
worst step over all codes is 1.72 (ss, 125 C) to 2.06 (ff, -40 C). The
largest step below code 6 is from code 1 to code 2, whose current ratio is 2.
The first attempt, with the weights of the design review, kept the steps up to
code 6 at 1.37 or less but left 3.2 to 4.2 for the step from 6 to 7.

Step limit
----------

The design review (finding R2) asks for a step of 1.5 or less from every code
to the next, at every corner. With this topology and three bits no choice of
weights meets it together with code 0 at 0.8 ns. A model shows why. Take the
unit delay as d = d7 (1 + K / m), where m is the current multiplier of codes 0
to 6 under the law m = (1 + a b0 + b b1) x (S if b2 else 1), and set K so that
d0 / d7 has a given value. The value 13.8 is code 0 at 0.8 ns over 58 ps, the
fully-on unit planned for ff, 125 C, and the simulated ratio of the chosen set
runs from 13.9 (ss, 125 C) to 20.7 (ss, -40 C). The script
``benches/bias/law_model.py`` searches a, b and S for the least worst step
over codes 0 to 7. The table was made with
``python3 benches/bias/law_model.py 13.8 20 --weights 0.6667 2.3333 8`` on
2026-12-22.

.. list-table::
   :header-rows: 1

   * - d0 / d7
     - Weights a, b, S
     - Worst step
   * - 13.8
     - 0.69, 1.96, 7.10 (best)
     - 1.61
   * - 20
     - 0.78, 2.27, 8.14 (best)
     - 1.71
   * - 13.8 and 20
     - 0.78, 2.27, 8.14 (best)
     - 1.71
   * - 13.8 and 20
     - 0.67, 2.33, 8 (``chosen``)
     - 1.79 and 1.85

Seven free multipliers could give even steps of 13.8 to the power 1/7, or
1.455. The law has three weights, bit 0 adds the same a to 1 and to 1 + b, and
codes 4 to 6 repeat the current ratios of codes 0 to 2 near the fully-on floor,
where the same ratio gives a smaller delay step. The best weights can only
even out four of the seven steps, at about 1.61. The chosen set lies near the
best weights for both values together, and the sweep gives it a worst step of
1.72 (ss, 125 C) to 2.06 (ff, -40 C).

The block is judged on the rows of the specification, and the step limit is a
means to them: code 7 at 0.15 ns or less (``unit_delay_fast``), code 0 at
0.8 ns or more (``unit_delay_slow``), widths that rise with k at every code
(``width_monotonic``), and a width within 10 % of 0.5, 1 and 2 ns
(``width_500ps``, ``width_1ns``, ``width_2ns``). The chosen set meets all of
them at schematic level, as the width study below shows.

Start-up and code changes
-------------------------

vbn and vbp follow a 1 us supply ramp and sit at their operating point when it
ends, at every code, at tt, ss -40 C and ff 125 C. The one exception is vbp at
code 7, which reaches 1 mV of 0 V within 2.9 ns more. No code sticks, since the
reference is a resistor from vdd and there is no self-biased loop. After a code
change both nodes settle to 1 % within 49 ns, except vbp going to 0 V at code
7, which takes up to 55 ns to come within 1 mV. Allow 100 ns after a code
change before you time a pulse. These figures come from
``PDK_ROOT=/opt/pdk RUN_DIR=/tmp/runs/biasdoc benches/bias/run.sh`` of
2026-12-22, and the document "Trim bias DAC", section "Start-up", lists the
cases.

Width coverage
--------------

For each code and k = 1 to 7, with sel1 = 0, the width is t(tap k) - t(tap0)
on the rising taps (the ``din`` edge that makes the pulse) plus the inverter
offset. The offset is the delay of one ``uwb_inverter`` with a rising input,
loaded by one more ``uwb_inverter`` and a tap load (two minimum mux gates and
3 fF), taken from the same runs. Each target is met when some setting lies
within 10 % of it. The picks and the least step come from
``benches/bias/width_study.py study`` on the results of
``PDK_ROOT=/opt/pdk RUN_DIR=/tmp/runs/biasdoc benches/bias/run.sh`` of
2026-12-22. The nearest width is given with its (code, k) and its error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (ps)
     - 0.5 ns
     - 1 ns
     - 2 ns
     - Least step (ps) at (code, k)
   * - tt, 1.2 V, 27 C
     - 36.3
     - 0.527 (7, 7) +5.4 %
     - 0.971 (6, 7) -2.9 %
     - 2.020 (3, 5) +1.0 %
     - 70.3 (7, 4)
   * - ss, 1.08 V, -40 C
     - 54.9
     - 0.504 (7, 4) +0.8 %
     - 0.930 (6, 4) -7.0 %
     - 1.861 (5, 5) -7.0 %
     - 113.0 (7, 1)
   * - ss, 1.08 V, 125 C
     - 55.3
     - 0.498 (7, 4) -0.3 %
     - 1.005 (6, 5) +0.5 %
     - 2.011 (1, 2) +0.6 %
     - 111.3 (7, 1)
   * - ff, 1.32 V, -40 C
     - 25.8
     - 0.499 (6, 5) -0.2 %
     - 1.050 (2, 3) +5.0 %
     - 2.097 (3, 7) +4.9 %
     - 46.8 (7, 2)
   * - ff, 1.32 V, 125 C
     - 29.6
     - 0.498 (1, 1) -0.5 %
     - 0.977 (2, 3) -2.3 %
     - 1.980 (2, 6) -1.0 %
     - 51.5 (7, 2)

Every target has a setting within 10 % at every corner, all within 7.0 %. The
closest calls are 1 ns and 2 ns at ss, -40 C, both 7.0 % short, where the
first attempt's closest call was 2 ns at ss, 125 C, 8.3 % long. The least step
is the fully-on unit of each corner, so the widths rise with k at every code.
The first unit after the buffer is shorter than the others at the slow codes
(0.70 ns against 0.91 ns on average at code 0, ff, 125 C), because the buffer
gives it a sharp input edge, so a width of k units is not exactly k times the
average unit.

You can rerun the study on a results file with::

   python3 benches/bias/width_study.py study RESULTS chosen tt ssc ssh ffc ffh

It exits with 1 when a target has no setting within 10 %, and with 2 on a
missing or garbled input.

Extracted block
---------------

Row 1 of the specification is measured by the ``delay`` bench
(``benches/delay.sch``) on the extracted block. The bench drives ``din`` with
one rising and one falling edge at code 7 and then at code 0, and
``benches/unit_delay.py`` takes the slower edge of code 7 for
``unit_fast_ns`` and the faster edge of code 0 for ``unit_slow_ns``. The
selects ``sel1[2:0]`` and ``sel2[2:0]`` are held at 0 V.

The block holds the two tap muxes t1 and t2 below the line, each in its own
ring, so each tap carries one first-level ``uwb_mux_leaf_min`` of each mux
and its Metal3 drop, and the gate row with the AND gate and the pulse buffers
below them. The block is 132.71 um by 55.60 um, 7378.7 um\ :sup:`2`
(``build/footprint/uwb_timing.tcl``), against 4883.4 um\ :sup:`2` without the
muxes and 6423.2 um\ :sup:`2` with the muxes but without the gate row. With
the whole block, ``signoff run signoff/uwb_timing.toml --only
drc,lvs,pex,rebuilt,spec`` on 2026-12-22 gave these figures at all five
corners (``build/signoff/uwb_timing/spec/values.csv`` of that run).

.. list-table::
   :header-rows: 1

   * - Corner
     - unit_fast_ns (ps)
     - Margin to 150 ps
     - unit_slow_ns (ns)
     - Margin to 0.8 ns
   * - tt, 1.2 V, 27 C
     - 88.5
     - 61.5 ps
     - 1.612
     - 0.812 ns
   * - ss, 1.08 V, -40 C
     - 144.6
     - 5.4 ps
     - 2.994
     - 2.194 ns
   * - ss, 1.08 V, 125 C
     - 142.1
     - 7.9 ps
     - 1.911
     - 1.111 ns
   * - ff, 1.32 V, -40 C
     - 57.4
     - 92.6 ps
     - 1.287
     - 0.487 ns
   * - ff, 1.32 V, 125 C
     - 62.7
     - 87.3 ps
     - 1.200
     - 0.400 ns

The unit ahead of tap0 adds its load to vbn and vbp, and code 0 is 4 to 8 %
slower than with the muxes alone. The ff corners moved most, by 8 %. The bench's step is capped at a 2000th of
each window. Against a cap of an 8000th, the four crossings of each code at
ss, -40 C moved by no more than 0.3 ps (code 7) and 5 ps of 24 ns (code 0),
and the bench took 2 min 14 s a corner in place of 7 min 45 s (decks rerun
by hand from the sign-off run folder on 2026-12-22).

With the muxes but before the gate row, the ``signoff run
signoff/uwb_timing.toml`` of a ``.ci/run`` on a clean clone on 2026-12-22
gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - unit_fast_ns (ps)
     - Margin to 150 ps
     - unit_slow_ns (ns)
     - Margin to 0.8 ns
   * - tt, 1.2 V, 27 C
     - 88.1
     - 61.9 ps
     - 1.523
     - 0.723 ns
   * - ss, 1.08 V, -40 C
     - 144.0
     - 6.0 ps
     - 2.845
     - 2.045 ns
   * - ss, 1.08 V, 125 C
     - 141.6
     - 8.4 ps
     - 1.834
     - 1.034 ns
   * - ff, 1.32 V, -40 C
     - 57.1
     - 92.9 ps
     - 1.192
     - 0.392 ns
   * - ff, 1.32 V, 125 C
     - 62.4
     - 87.6 ps
     - 1.112
     - 0.312 ns

Both rows hold at every corner, but the fast end at ss, -40 C keeps a margin
of only 4 %, against 26 % before the muxes. The mux loads make every unit
slower. Code 7 at ss, -40 C rose from 111.3 ps to 144.0 ps, more than the
132.6 ps that the extracted cell gave with two minimum mux gates and 3 fF on
each tap (document "Delay cell"). The extracted netlist holds 6.9 to 8.6 fF
of wiring capacitance on each tap, against the 3 fF assumed, from the Metal3
drops through both mux rings and the channel under the line.

The reference chain sets code 0. With 45 bodies and the muxes on the taps,
code 0 at ff, 125 C was 1.494 ns, and the faulty block of
``wide_starving_pfet`` still gave 0.822 ns there, so the fault caught
nothing. The plan sizes code 0 for about 1 ns at ff, 125 C (finding R11), so
the chain was shortened to 30 bodies (135.5 kohm at res_typ), which gives
1.112 ns. The slow window of the bench is 64 ns, since code 0
at ss, -40 C with 45 bodies took 3.852 ns a unit (4.178 ns on the falling
edge) and ran past the earlier 48 ns.

Before the muxes, ``signoff run signoff/uwb_timing.toml`` on 2026-12-22 gave
these figures at all five corners, with the reference chain of 45 bodies
(``build/signoff/uwb_timing/spec/values.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - unit_fast_ns (ps)
     - Margin to 150 ps
     - unit_slow_ns (ns)
     - Margin to 0.8 ns
   * - tt, 1.2 V, 27 C
     - 67.5
     - 82.5 ps
     - 1.206
     - 0.406 ns
   * - ss, 1.08 V, -40 C
     - 111.3
     - 38.7 ps
     - 2.252
     - 1.452 ns
   * - ss, 1.08 V, 125 C
     - 109.6
     - 40.4 ps
     - 1.504
     - 0.704 ns
   * - ff, 1.32 V, -40 C
     - 44.2
     - 105.8 ps
     - 0.895
     - 0.095 ns
   * - ff, 1.32 V, 125 C
     - 48.8
     - 101.2 ps
     - 0.886
     - 0.086 ns

With the reference chain drawn at about the sizing's length (37 bodies,
319 um) that run gave code 0 at 0.768 ns (ff, 125 C) and 0.775 ns
(ff, -40 C), under the limit, which is why the chain was at 45 bodies until
the muxes loaded the taps.

``benches/delay/look.sh tt`` reruns the bench's deck from the sign-off run
with the waveforms of ``din``, ``tap0`` and ``tap7`` written out, reads the
crossings from them with ``benches/delay_cell/crossings.py``, and compares
them with the figures of ``benches/unit_delay.py``. At tt all four unit
delays agreed to better than 0.001 % (``RUN_DIR=/tmp/runs/look2
benches/delay/look.sh tt`` on 2026-12-22, after the five-corner run without
the muxes: 67.0
and 67.5 ps at code 7, 1.206 and 1.208 ns at code 0). The script takes about
3.5 minutes.

On this machine the ``delay`` bench takes about three and a half minutes a
corner with one ngspice thread (four and a half with the muxes), and the spec check of ``signoff run`` took
193 s for the five corners, run side by side.

The planted fault ``wide_starving_pfet`` gives the starving PMOS four times
its width, as 32 fingers in place of 8, which makes ``uwb_delay_cell``
38.94 um wide. With the muxes and the 30-body chain, ``signoff sim
signoff/uwb_timing.toml delay --corner ff_hot`` in a copy with the patch
applied (2026-12-22) gives code 0 at 0.608 ns against 1.112 ns for the clean
block, so ``unit_delay_slow`` fails, and code 7 at 68.6 ps. The faulty block
passes DRC and LVS, because the mux cells and the mux supply strap follow the
line's pins. Three earlier fault runs gave no catch: the first because the
fast window of 5 ns was too short for that line, the second because the vbp
strap of the floorplan then ended at a fixed place and missed the wider line,
which left vbp of the line unconnected, and the third because the mux cells
stood at fixed places and the 45-body chain left code 0 at 0.822 ns. The fast
window is now 10 ns, and the straps and mux cells follow the line.

What was not run
----------------

The schematic tables above have no wiring, no extraction and no mismatch, and
replace the AND gate by its inverter offset. The start-up cases ran at tt,
ss -40 C and ff 125 C, not at ss 125 C or ff -40 C. The layout's 16-finger
scaling switch is not in the schematic bench. The ``delay`` bench runs
the extracted block only at codes 7 and 0 with all selects at 0 V, without
mismatch. The ``width`` bench covers every code on the extracted block
(document "uwb_timing datasheet"). The bias nets have no decoupling. The
switching line kicks them, so at the slow codes a unit depends on the edges
before it (document "uwb_timing datasheet", section "Pattern dependence"),
and the coupling of the taps into them was not measured apart.
