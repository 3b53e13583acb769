uwb_timing datasheet
====================

``uwb_timing`` turns each rising edge of ``din`` into one pulse at ``pulse``.
The pulse starts when a first tap of a trimmed delay line falls and ends when a
later tap falls, so its width is k unit delays plus a fixed offset, with
k = sel2 - sel1. A 3-bit code sets the unit delay. The block is the timing
front end of a switched-oscillator IR-UWB transmitter. In the transmitter the
pulse gates the oscillator's RF switch through a gate ladder, which is not in
this block yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``din``
     - in
     - data; each rising edge gives one pulse
   * - ``trim[2:0]``
     - in
     - unit delay code, 0 slowest, 7 fastest
   * - ``sel1[2:0]``
     - in
     - tap that starts the pulse
   * - ``sel2[2:0]``
     - in
     - tap that ends the pulse; no pulse unless sel2 is above sel1
   * - ``pulse``
     - out
     - the pulse, buffered for a probe or pad of about 20 fF
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V +/- 10 %

All inputs are full-swing CMOS levels. The block holds no state.

Operation
---------

``din`` passes a buffer and eight starved delay units. The buffer inverts, so
the taps ``tap0`` to ``tap7`` after the units fall in turn, one unit apart,
when ``din`` rises. Mux t1 passes tap sel1 and mux t2 tap sel2. The gate forms
NOT t1 AND t2, so ``pulse`` rises one path delay after t1 falls and falls one
path delay after t2 falls. A static compare of the selects holds the gate at
``vss`` unless sel2 is above sel1. A second buffer drives the future ladder
input, so that a fault on the ladder does not reach ``pulse``.

The offset of the width is not cancelled. Each mux output is restored by an
inverter pair, and the t2 path has four more inverters than the t1 path,
which makes the offset positive at every code, so that a pulse of one unit at
code 7 still opens the gate leaf long enough. The far taps reach the muxes
through longer wires, so the offset grows with k (section "Pulse width").

Set the code and the selects while ``din`` has been steady for longer than
the line's delay (eight units and about 2 ns). The taps then all sit at one
level, the gate's inputs agree, and a change of the selects makes no pulse.
After a change of the code, allow 100 ns for the bias nets to settle before
you time a pulse (document "Delay line", section "Start-up").

Layout
------

The block is 132.71 um by 55.60 um (7378.7 um\ :sup:`2`, from
``build/footprint/uwb_timing.tcl``), against the stretch row of 3000
um\ :sup:`2`. It stands in six p-tap rings, from the top: the reference
cell of the bias DAC, the bias group, the delay line, mux t1 with the
equality half of the select compare, mux t2 with the greater-than half, and
the gate row with the AND gate, the hold leaf and the pulse buffers. The
ports ``sel1[2:0]``, ``sel2[2:0]`` and ``trim[2:0]`` are labelled on Metal3
at the west edge, ``din`` on the buffer's input pin, and ``pulse`` on the
output pin of its buffer in the gate row. The floorplan is
``blocks/uwb_timing/floorplan.tcl``. A LEF view is not written yet.

Each cell is counted by its device instances in Magic's extraction, every
drawn finger, dummy and ``rppd`` body counting once, since the simulator's
time grows with them. The table is ``build/instances.txt`` of ``make
instances`` at the commit that made the plain inverters. The block's 1044
instances (1242 before the select and code complements and the two output
buffers became plain inverters) merge into 496 devices in the netlist that
the benches simulate (document "Sign-off").

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um\ :sup:`2`)
     - Instances
     - Used in the block
   * - ``uwb_delay_cell``
     - 81.8
     - 48
     - 8 (the line)
   * - ``uwb_inverter``
     - 43.1
     - 24
     - 6 (line buffer, restore pairs, gate select and its matching load, gate restore)
   * - ``uwb_inverter_plain``
     - 17.1
     - 6
     - 11 (three trim and six select complements, the two output buffers)
   * - ``uwb_inverter_small``
     - 22.9
     - 10
     - 13
   * - ``uwb_bias_ref``
     - 1512.0
     - 103
     - 1
   * - ``uwb_bias_vbn``
     - 24.1
     - 7
     - 1
   * - ``uwb_bias_vbp``
     - 34.7
     - 10
     - 1
   * - ``uwb_mux_leaf_min``
     - 20.5
     - 8
     - 13
   * - ``uwb_mux_leaf``
     - 19.5
     - 8
     - 6
   * - ``uwb_mux_leaf_gate``
     - 25.3
     - 12
     - 4
   * - ``uwb_timing``
     - 7378.7
     - 1044, merged 496
     - the block

Pulse width
-----------

The width is measured at vdd/2 on ``pulse`` by the ``width`` bench
(``benches/width.sch``) on the extracted block, for every code and k = 1 to 7
with sel1 = 0. A transient per code sends one rising ``din`` edge for each k,
with sel2 stepped while ``din`` is low. The table gives the widths at tt,
1.2 V, 27 C on the merged netlist from the long form of the agreement run
(12000 steps a code, ``LONG_STEPS=12000 benches/agreement/run.sh`` at commit
739f339 on 2026-12-23, document "Sign-off"). The bench in sign-off takes 1500
steps a code and reads up to 332 ps away from this table at code 0, 22 ps at
code 5 and 24 ps at code 7, so a width near a limit of row 2 must be read
with that error in mind until the bench's steps are reworked.

.. list-table::
   :header-rows: 1

   * - Code
     - k = 1 (ns)
     - k = 2 (ns)
     - k = 3 (ns)
     - k = 4 (ns)
     - k = 5 (ns)
     - k = 6 (ns)
     - k = 7 (ns)
   * - 0
     - 1.919
     - 4.212
     - 5.683
     - 8.254
     - 9.602
     - 11.440
     - 12.524
   * - 1
     - 1.314
     - 2.796
     - 3.708
     - 5.434
     - 6.235
     - 7.508
     - 8.187
   * - 2
     - 0.843
     - 1.697
     - 2.187
     - 3.201
     - 3.599
     - 4.413
     - 4.757
   * - 3
     - 0.742
     - 1.461
     - 1.868
     - 2.721
     - 3.044
     - 3.747
     - 4.024
   * - 4
     - 0.626
     - 1.189
     - 1.498
     - 2.166
     - 2.409
     - 2.980
     - 3.184
   * - 5
     - 0.489
     - 0.865
     - 1.073
     - 1.519
     - 1.694
     - 2.084
     - 2.226
   * - 6
     - 0.394
     - 0.653
     - 0.792
     - 1.105
     - 1.224
     - 1.495
     - 1.597
   * - 7
     - 0.314
     - 0.492
     - 0.573
     - 0.797
     - 0.861
     - 1.043
     - 1.103

At code 7 the width steps by one unit plus the difference of the mux paths
of the two taps. The odd taps reach the first mux level through a faster
path than the even taps, so the steps from an odd to an even k are larger
than those from an even to an odd k. The least step lies at code 7 at every
corner.

Specification
-------------

The binding rows 1 and 2 on the merged extraction of the block at the five
corners of the specification, from ``.ci/run`` on a clean clone of commit
34d9bd1 pinned to two cores, 2026-12-23
(``build/signoff/uwb_timing/spec/values.csv`` and the output of
``benches/width.py`` in each width run folder). A setting is written (code,
k). The delay figures agree with Magic's own netlist to 0.001 ps. The width
figures at the DAC codes carry the step error described under "Pulse
width": at tt the 2 ns pick reads 2.102 ns at (5, 6) here, 1.894 ns at
(3, 3) on Magic's netlist with the same bench, and 1.919 ns at (0, 1) in
the long form.

.. list-table::
   :header-rows: 1

   * - Corner
     - unit_fast_ns (ps), at most 150
     - unit_slow_ns (ns), at least 0.8
     - min_step_ns (ps) at (code, lower k), at least 1
     - best_500ps_ns (ns), 0.45 to 0.55
     - best_1ns_ns (ns), 0.9 to 1.1
     - best_2ns_ns (ns), 1.8 to 2.2
   * - tt, 1.2 V, 27 C
     - 88.5
     - 1.612
     - 64.7 at (7, 6)
     - 0.502 at (7, 2)
     - 1.062 at (7, 6)
     - 2.102 at (5, 6)
   * - ss, 1.08 V, -40 C
     - 144.6
     - 2.994
     - 86.4 at (7, 4)
     - 0.543 at (7, 1)
     - 0.973 at (7, 3)
     - 1.979 at (6, 4)
   * - ss, 1.08 V, 125 C
     - 142.1
     - 1.911
     - 82.1 at (7, 6)
     - 0.529 at (7, 1)
     - 1.038 at (6, 2)
     - 2.036 at (3, 2)
   * - ff, 1.32 V, -40 C
     - 57.4
     - 1.287
     - 44.2 at (7, 6)
     - 0.520 at (3, 1)
     - 1.033 at (3, 2)
     - 1.987 at (3, 4)
   * - ff, 1.32 V, 125 C
     - 62.7
     - 1.200
     - 49.3 at (7, 6)
     - 0.495 at (3, 1)
     - 1.016 at (4, 3)
     - 1.993 at (3, 5)

Rows 3 to 6 (the switch gate's edges, the isolation, the side lobe and the
supply current) need the gate ladder, the RF switch and their benches, which
are not built yet, and stand on ``signoff/pending``.

Special cases
-------------

The special cases ran with ``benches/cases/run.sh`` and were checked with
``benches/cases/cases.py``, which the document "Edge cases of uwb_timing"
describes. The pair bench runs all 64 select pairs over both ``din`` edges at
code 7, with ``pulse`` loaded by 20 fF. The extracted runs at tt used an
extraction of an earlier layout of the same circuit, which LVS matched to
the schematic, and the runs at ss -40 C and ff 125 C the extraction of the
present layout.

.. list-table::
   :header-rows: 1

   * - Case
     - What ``pulse`` does
     - Largest excursion at ``pulse``, extracted, tt / ss -40 C / ff 125 C
   * - k = 0 (sel1 = sel2)
     - no pulse on either ``din`` edge; the compare holds the gate at
       ``vss``
     - 105 uV / 79 uV / 157 uV
   * - sel1 greater than sel2
     - no pulse on either ``din`` edge
     - 121 uV / 90 uV / 183 uV
   * - ``din`` falling, sel2 greater than sel1
     - no pulse; the taps rise in turn and NOT t1 AND t2 stays low
     - 3.3 uV / 1.9 uV / 32 uV
   * - back-to-back ones at 10 Mb/s
     - one pulse per one, none while ``din`` is low
     - see below

At ss -40 C the deck of sel1 = 0 stopped at its operating point (time step
too small at the source node of the b1 output leg of the bias reference), so
those figures cover sel1 = 1 to 7, 56 of the 64 pairs, read from the run
logs by a short script that was not kept. Every wanted pulse of those pairs
reached 1.11 V at ``pulse``, and the gate node stayed below 20 mV where no
pulse was wanted. At ff 125 C all 256 checks passed
(``RUN_DIR=/tmp/runs/cases_final LABEL=extracted benches/cases/run.sh pairs
NETLIST ffh``, 2026-12-23), and the gate node reached at most 30 mV where no
pulse was wanted. At schematic level all 256 checks passed at tt, ss -40 C
and ff 125 C.

Three ones at 10 Mb/s (a rising ``din`` edge every 100 ns, ``din`` high for
50 ns) with sel1 = 0 and sel2 = 7 give three pulses and no fourth. On the
extracted block at tt the widths are 1.107 ns three times at code 7, and
12.182, 12.322 and 12.322 ns at code 0, where the first pulse is 140 ps
shorter. At ss -40 C, code 7, they are 1.934 ns three times. The 10 to 90 %
edges at ``pulse`` into 20 fF are 80 to 84 ps at tt and 117 ps at ss -40 C.

Pattern dependence
------------------

At the slow codes the width depends on what the line did before. The bias
nets vbn and vbp have no decoupling, and the switching units kick them, so
a unit is slower after a run of edges. On the extracted block at ss -40 C,
code 0, a single ``din`` edge from rest gives k = 1, 2 and 7 widths of 3.67,
7.60 and 23.90 ns (seven block instances in one deck, run by hand on
2026-12-22 and not kept). The width bench gives 3.75, 8.46 and 25.11 ns
for the same settings, after the windows of the smaller k, and earlier
windowings of the bench differed from it by up to 2 ns at code 0. At code 7,
where the bias nets sit at the rails, the width bench and the single edge
agree within 7 ps. Decoupling on vbn and vbp is the planned cure.

Netlists and mismatch
---------------------

Sign-off simulates the block and the gate-drive cell on signoff's own
extraction with the parallel fingers of every device merged into one kit
device with ``m=N`` (document "Sign-off"). The kit's mismatch model scales
its threshold and mobility draws with the multiplier, but draws the width and
length offsets once per instance, so on a merged device those offsets are
not averaged over the fingers. A Monte Carlo figure on the merged netlist
therefore overstates the spread due to width and length, by up to the
square root of ``m`` for that part, and is slightly pessimistic.

What was not measured
---------------------

Rows 3 to 6 wait for the ladder, the switch and their benches. No mismatch
ran, so the stretch row of the width's spread is not measured. The special
cases on the extracted block ran at tt, ss -40 C and ff 125 C only, and the
pair bench at code 7 only. The start-up after a supply ramp is given for the bias DAC
alone (document "Delay line"). There is no LEF view and no behavioural
model yet.
