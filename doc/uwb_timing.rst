uwb_timing datasheet
====================

``uwb_timing`` turns each rising edge of ``din`` into one pulse at ``pulse``.
The pulse starts when a first tap of a trimmed delay line falls and ends when a
later tap falls, so its width is k unit delays plus a fixed offset, with
k = sel2 - sel1. A 3-bit code sets the unit delay. The block is the timing
front end of a switched-oscillator IR-UWB transmitter: the same pulse drives
the gates of a series-shunt RF switch from ``rfin`` to ``rfout`` through two
gate-resistor ladders, whose 3-bit code ``rsel`` sets how fast the switch
opens and closes, and so shapes the edges of the RF burst.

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
   * - ``rsel[2:0]``
     - in
     - gate resistor code, 0 fastest switch edges, 7 slowest
   * - ``rfin``
     - in
     - RF input of the switch, for a 50 ohm source of at most 0.4 V peak
       open circuit (section "RF switch")
   * - ``pulse``
     - out
     - the pulse, buffered for a probe or pad of about 20 fF
   * - ``rfout``
     - out
     - RF output of the switch, for a 50 ohm load; held at ``vss`` by the
       shunt switch while no pulse is present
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
``vss`` unless sel2 is above sel1. A second pair of buffers drives the input
of the gate-drive cell, so that a fault on the ladders does not reach
``pulse``. In that cell the series driver charges the series switch's gate
``gate`` through the series ladder, and the shunt driver discharges the shunt
switch's gate ``gate_shunt`` through the shunt ladder, so the series switch
conducts and the shunt switch is off for the length of the pulse. Each
ladder is a chain of ``rppd`` segments of one, two and four units, each
bypassed by a transmission gate that ``rsel`` opens.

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

The block is 132.71 um by 69.26 um (9191.5 um\ :sup:`2`, from
``build/footprint/uwb_timing.tcl``), against the stretch row of 3000
um\ :sup:`2`. It stands in six p-tap rings, from the top: the reference
cell of the bias DAC, the bias group, the delay line, mux t1 with the
equality half of the select compare, mux t2 with the greater-than half, and
the gate row with the AND gate, the hold leaf and the pulse and ladder
buffers. The gate-drive cell ``uwb_gate`` (102.5 um by 12.46 um, in its own
p-tap ring) stands below the gate row, across a channel that carries the
ladder input west to the cell's input and the cell's ring tie. Its ``vdd``
comes down on Metal3 through the gap before the ladder buffers. The ports
``sel1[2:0]``, ``sel2[2:0]`` and ``trim[2:0]`` are labelled on Metal3 at the
west edge, ``din`` on the buffer's input pin, ``pulse`` on the output pin of
its buffer in the gate row, and ``rsel[2:0]``, ``rfin`` and ``rfout`` on the
pins of the gate-drive cell. The floorplan is
``blocks/uwb_timing/floorplan.tcl``. A LEF view is not written yet.

Each cell is counted by its device instances in Magic's extraction, every
drawn finger, dummy and ``rppd`` body counting once, since the simulator's
time grows with them. The table is ``build/instances.txt`` of ``make
instances`` at the commit that placed the gate-drive cell in the block. The
block's 1545 instances merge into 575 devices in the netlist that the benches
simulate (document "Sign-off"). Without the gate-drive cell the block held
1044 instances, 496 merged, and 1242 before the select and code complements
and the two output buffers became plain inverters.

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
   * - ``uwb_gate``
     - 1277.2
     - 501, merged 81
     - 1 (the gate-drive cell, with its own drivers, ladders, switch and four
       plain inverters)
   * - ``uwb_timing``
     - 9191.5
     - 1545, merged 575
     - the block

Pulse width
-----------

The width is measured at vdd/2 on ``pulse`` by the ``width`` bench
(``benches/width.sch``) on the extracted block, for every code and k = 1 to 7
with sel1 = 0. Each setting is a single rising ``din`` edge from rest, with
the code and the selects held from the start, so no pulse depends on an
earlier one (section "Pattern dependence"). The table gives the widths at tt,
1.2 V, 27 C on the merged netlist from the long form of the step check, at 80
steps a unit and at most 1.25 ps (``RUN_DIR=/tmp/runs/lead/step15 JOBS=5
benches/step_check/run.sh`` on the benches of commit dcac870, 2026-12-23,
document "Sign-off", section "Short benches and their long forms"). The bench
in sign-off reads within 0.41 ps of it at code 7 and within 5.5 ps at the
other codes in the same run.

The bench leaves ``pulse`` unloaded and holds the code and the selects with
ideal sources, and the table below and the picks of section "Specification"
hold under those conditions. The special cases load ``pulse`` with 20 fF
(section "Special cases"). A load on ``pulse``, such as the probe or pad of
about 20 fF for which it is buffered, lengthens the pulse, and so does a
standard-cell driver on each select pin. The tap edges couple onto the select
nets through the gates of the mux transmission gates, and a select net that is
not held stiff follows them, which slows the mux path. Both effects add, and
at code 7 they can take more than the margin of the 0.5 ns pick (section
"Specification").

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
     - 1.916
     - 3.817
     - 5.160
     - 7.736
     - 9.116
     - 11.028
     - 12.168
   * - 1
     - 1.314
     - 2.611
     - 3.466
     - 5.174
     - 5.990
     - 7.294
     - 7.995
   * - 2
     - 0.843
     - 1.633
     - 2.108
     - 3.107
     - 3.510
     - 4.332
     - 4.681
   * - 3
     - 0.742
     - 1.415
     - 1.811
     - 2.651
     - 2.976
     - 3.683
     - 3.963
   * - 4
     - 0.626
     - 1.163
     - 1.468
     - 2.129
     - 2.373
     - 2.946
     - 3.151
   * - 5
     - 0.489
     - 0.855
     - 1.061
     - 1.504
     - 1.678
     - 2.069
     - 2.209
   * - 6
     - 0.394
     - 0.651
     - 0.788
     - 1.102
     - 1.218
     - 1.491
     - 1.590
   * - 7
     - 0.314
     - 0.493
     - 0.571
     - 0.798
     - 0.859
     - 1.043
     - 1.099

At code 7 the width steps by one unit plus the difference of the mux paths
of the two taps. The odd taps reach the first mux level through a faster
path than the even taps, so the steps from an odd to an even k are larger
than those from an even to an odd k. The least step lies at code 7 at every
corner.

Switch gate edges
-----------------

The ``edge`` bench (``benches/edge.sch``) measures the 10-90 % edges at the
series switch's gate ``gate`` on the extracted block with the carrier off and
50 ohm on ``rfin`` and ``rfout``. Each run is one ``din`` edge from rest at
trim code 0 and k = 2, which gives a pulse of 2.65 ns at ff, 125 C and
more elsewhere, long enough for the gate to settle at rsel 7 before it falls.
The fast figure is the slower of the rise and the fall at rsel 0, the slow
figure the faster of the two at rsel 7. The edges at ``gate_shunt`` fall
first and are printed only. The table gives the edges in ns from ``signoff
sim`` runs of the bench at commit dedbb09 (``/tmp/runs/lead/b16``), whose
row figures the CI run of commit d86217f repeats to every digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - rsel 0 rise
     - rsel 0 fall
     - rsel 7 rise
     - rsel 7 fall
     - fast_ns, at most 0.25
     - slow_ns, at least 1.0
     - gate_shunt, rsel 0 fall / rise
     - gate_shunt, rsel 7 fall / rise
   * - tt, 1.2 V, 27 C
     - 0.129
     - 0.122
     - 1.564
     - 1.430
     - 0.129 (120.8 ps)
     - 1.430 (0.430)
     - 0.098 / 0.139
     - 1.482 / 1.605
   * - ss, 1.08 V, -40 C
     - 0.185
     - 0.185
     - 1.670
     - 1.524
     - 0.185 (64.8 ps)
     - 1.524 (0.524)
     - 0.148 / 0.197
     - 1.584 / 1.716
   * - ss, 1.08 V, 125 C
     - 0.192
     - 0.188
     - 1.675
     - 1.538
     - 0.192 (58.5 ps)
     - 1.538 (0.538)
     - 0.156 / 0.205
     - 1.591 / 1.715
   * - ff, 1.32 V, -40 C
     - 0.087
     - 0.088
     - 1.468
     - 1.345
     - 0.088 (162.1 ps)
     - 1.345 (0.345)
     - 0.073 / 0.093
     - 1.392 / 1.510
   * - ff, 1.32 V, 125 C
     - 0.098
     - 0.103
     - 1.457
     - 1.350
     - 0.103 (146.9 ps)
     - 1.350 (0.350)
     - 0.090 / 0.104
     - 1.390 / 1.493

The bench holds ``rsel`` with ideal sources, and the table holds under that
drive. In both ladders the PMOS of every bypass gate has its gate on an
``rsel`` pin itself, so the edges of the switch gates couple straight onto
those pins. A standard-cell driver on each ``rsel`` pin (a kit
``sg13g2_inv_1``) lets the pins move, and the rsel 0 rise at ``gate`` then
takes more than a tenth longer than in the table. The rising series gate
pulls the pins up and weakens the PMOS halves that carry the last part of
the rise. Row 3 still holds with that driver. Its fast edge was checked at
tt and at ss, 1.08 V, 125 C, where it keeps less margin, and its slow edge at
ff, 1.32 V, -40 C, where the rsel 7 edges move by less than 1 %. These runs
used the bench's deck with the inverters added, on the merged netlist of
commit b3421c6 (run folder ``/tmp/runs/lead/i24``, 2026-12-24).

At rsel 7 the shunt gate's edges are 2.4 to 3.9 % slower than the like
edges at ``gate``, and at rsel 0 the shunt gate's fall is the fastest of the
four edges. The block's edges agree with those of the extracted cell alone
(document "Gate drive characterisation") within 5 ps, so the ladder input's
wiring across the channel does not slow the gate drive.

As a second figure for the slow edge, ``benches/edge/hand.sh`` runs the
``edge`` bench at tt and the ladder and charge decks of ``benches/gate`` on
the extracted ``uwb_gate``: the series ladder measures 5.63 kohm at rsel 7
and the gate net takes 104.1 fF times vdd, so 2.2 R C is 1.288 ns against
the bench's 1.430 ns, 1.11 times apart within the limit of 1.5
(``RUN_DIR=/tmp/runs/lead/edge_hand benches/edge/hand.sh`` at commit
f623ead, 2026-12-23). The estimate is lower because the drivers and the
bypass gates add their own resistance and the ladder's inner nodes carry
charge too.

RF switch
---------

The ``rf`` bench (``benches/rf.sch``) drives ``rfin`` with a 4 GHz sine of
0.4 V peak behind 50 ohm and loads ``rfout`` with 50 ohm. With ``din`` low
it runs one transient at each rsel code from the operating point, and the
coherent DFT of ``rfout`` over four carrier cycles gives the loss against the
matched through level of 0.2 V. The isolation is the least of the eight
codes. The insertion loss is read at rsel 0 over four cycles on the flat top
of the longest pulse, trim code 0 and k = 7, whose gate edges stand 1.14 ns
or more before the window and 1.65 ns or more after it at every corner; the
deck writes no table, and the figure fails, if the window comes within
0.5 ns of an edge. The table gives the run of the bench at commit 2215cea
(``signoff sim`` at each corner, document "RF bench of the block" in
``benches/rf/``), whose row figures the CI run of commit d86217f repeats to
every digit, in dB, with the margin of the isolation to its 30 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Isolation, rsel 0
     - Isolation, rsel 7
     - isolation_db, at least 30
     - insertion_loss_db, at most 2 (stretch)
   * - tt, 1.2 V, 27 C
     - 43.44
     - 38.34
     - 38.34 at rsel 6 (8.34)
     - 1.311
   * - ss, 1.08 V, -40 C
     - 41.69
     - 37.52
     - 37.52 at rsel 6 (7.52)
     - 1.586
   * - ss, 1.08 V, 125 C
     - 40.60
     - 36.42
     - 36.42 at rsel 6 (6.42)
     - 1.876
   * - ff, 1.32 V, -40 C
     - 45.09
     - 39.46
     - 39.46 at rsel 6 (9.46)
     - 1.070
   * - ff, 1.32 V, 125 C
     - 38.08
     - 37.52
     - 37.52 at rsel 6 (7.52)
     - 1.391

The isolation is 0.6 to 5.6 dB lower at rsel 7 than at rsel 0, where the
off series gate is held through the least resistance and follows the
carrier least through the switch's own capacitance. The least isolation
agrees with the extracted cell alone within 0.01 dB at ss, 125 C, and the
insertion loss is about 0.02 dB above the cell's at each corner. Each code's
figure moves by at most 0.0027 dB when the window is read one period later,
and at tt an AC run at each code's off point agrees with the DFT within
0.50 dB (0.02 dB at the worst code).

Row 4 is met for the bench's carrier, 0.4 V peak open circuit behind 50 ohm,
and that is the largest carrier that this datasheet gives for ``rfin``.
The off series switch has its gate at ``vss``, so a larger carrier turns it
on in its negative half-cycles, where ``rfin`` falls below about minus its
threshold. At twice the bench's amplitude the isolation falls below 30 dB at
tt and at ss, 1.08 V, 125 C, and rsel 0 becomes the worst code (the bench's
deck at 0.8 V peak on the merged netlist of commit b3421c6, run folder
``/tmp/runs/lead/i24``, 2026-12-24).

With the ``small_shunt`` fault (the shunt switch cut to one minimum finger)
the isolation reads 29.12 to 29.55 dB, so row 4 fails at every corner by
0.45 to 0.88 dB, and the fault is caught. The margin of the clean switch is
6.4 dB at ss, 125 C.

Specification
-------------

The binding rows 1 and 2 on the merged extraction of the block at the five
corners of the specification, from ``.ci/run`` on a clean clone of commit
d86217f pinned to two cores, 2026-12-23, with the gate-drive cell in the
block
(``build/signoff/uwb_timing/spec/values.csv`` and the output of
``benches/width.py`` in each width run folder). A setting is written (code,
k), and the margin to the nearer limit follows each figure in brackets. The
delay figures agree with Magic's own netlist within 0.01 ps and with a long
form at a quarter of the step within 0.6 ps. The width figures at code 7
agree with both within 0.41 ps; those at the DAC codes are up to 3.4 ps from
the long form and up to 13 ps from Magic's netlist for a single setting
(document "Sign-off").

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
     - 88.5 (61.5)
     - 1.610 (0.810)
     - 56.4 at (7, 6)
     - 0.4925 at (7, 2) (42.5 ps)
     - 1.0434 at (7, 6) (56.6 ps)
     - 2.0702 at (5, 6) (129.8 ps)
   * - ss, 1.08 V, -40 C
     - 144.7 (5.3)
     - 2.992 (2.192)
     - 84.3 at (7, 4)
     - 0.5410 at (7, 1) (9.0 ps)
     - 0.9619 at (7, 3) (61.9 ps)
     - 1.9673 at (6, 4) (167.3 ps)
   * - ss, 1.08 V, 125 C
     - 142.2 (7.8)
     - 1.909 (1.109)
     - 86.0 at (7, 6)
     - 0.5252 at (7, 1) (24.8 ps)
     - 1.0258 at (6, 2) (74.2 ps)
     - 1.9611 at (3, 2) (161.1 ps)
   * - ff, 1.32 V, -40 C
     - 57.4 (92.6)
     - 1.285 (0.485)
     - 37.9 at (7, 6)
     - 0.5100 at (7, 4) (40.0 ps)
     - 0.9940 at (1, 1) (94.0 ps)
     - 1.9402 at (3, 4) (140.2 ps)
   * - ff, 1.32 V, 125 C
     - 62.7 (87.3)
     - 1.198 (0.398)
     - 40.3 at (7, 6)
     - 0.5046 at (3, 1) (45.4 ps)
     - 1.0007 at (5, 4) (99.3 ps)
     - 1.9924 at (4, 6) (192.4 ps)

The bench tries sel1 = 0 only, under the load and drive of section "Pulse
width". With 20 fF on ``pulse`` and a kit ``sg13g2_inv_1`` driving each select
pin, the 0.5 ns pick at ss, 1.08 V, -40 C (code 7, k = 1 from sel1 = 0) reads
longer than 0.55 ns and misses 0.5 ns within 10 %. The one-unit pulse from
sel1 = 6 to sel2 = 7 at code 7 stays within 10 % under that load and drive,
and is the setting for 0.5 ns there. These are single edges from rest at a
1.25 ps step, in decks made from the width bench's deck with the load and the
inverters added, on the merged netlist of commit b3421c6 (run folder
``/tmp/runs/lead/i24``, 2026-12-24).

Placing the gate-drive cell moved no row-1 figure by more than 0.01 ps, and
row 2's by at most 1.5 ps (the 1 ns pick at ss -40 C, 0.9634 to 0.9619 ns,
against the run of commit a34788b). The two figures named below are from
that run, before the cell.

Two changes of this release cost margin at ss, 1.08 V, -40 C. The plain
inverters moved the cells around the delay line, and the fast unit there
rose from 144.6 ps (the run of commit 34d9bd1) to 144.73 ps, 0.13 ps of row
1's fast margin. The 0.5 ns pick there (code 7, k = 1) read 0.543 ns in the
former width bench, 0.5405 ns as a single edge from rest at a 1.25 ps step on
the former layout (the review's run), and reads 0.5411 ns now in the bench
and in its long form, so the layout change costs 0.6 ps of that margin,
which is 8.9 ps.

Row 3 (the switch gate's edges) is given under "Switch gate edges" and row 4
(the isolation) and the insertion loss under "RF switch", both met at every
corner. Rows 5 and 6 (the side lobe and the supply current) stand on
``signoff/pending``, since the ``burst`` and ``power`` benches are not built
yet. At tt the built block misses row 5 on a burst of about 2 ns, the length
of row 6's window. There rsel 7 lowers the first side lobe of the gated
carrier against rsel 0 by less than the 5 dB that the row asks, at the 2 ns
pick (code 5, k = 6) and at code 0, k = 1. This was measured with the
``rf`` bench's carrier and loads, one ``din`` edge, and a coherent DFT of
``rfout`` over windows of 18 to 40 whole carrier cycles around the burst, on
the merged netlist of commit b3421c6 (run folder ``/tmp/runs/lead/i24``,
2026-12-24).

Special cases
-------------

The special cases ran with ``benches/cases/run.sh`` and were checked with
``benches/cases/cases.py``, which the document "Edge cases of uwb_timing"
describes. The pair bench runs all 64 select pairs over both ``din`` edges at
code 7, with ``pulse`` loaded by 20 fF. The table gives the runs on the
merged netlist of the present layout, with the plain inverters, at tt, ss
-40 C and ff 125 C (``RUN_DIR=/tmp/runs/lead/cases15 LABEL=merged
benches/cases/run.sh pairs build/merged/uwb_timing.spice CORNER`` at commit
a34788b, 2026-12-23): all 256 checks passed at each corner.

.. list-table::
   :header-rows: 1

   * - Case
     - What ``pulse`` does
     - Largest excursion at ``pulse``, extracted, tt / ss -40 C / ff 125 C
   * - k = 0 (sel1 = sel2)
     - no pulse on either ``din`` edge; the compare holds the gate at
       ``vss``
     - 78 uV / 60 uV / 134 uV
   * - sel1 greater than sel2
     - no pulse on either ``din`` edge
     - 88 uV / 67 uV / 148 uV
   * - ``din`` falling, sel2 greater than sel1
     - no pulse; the taps rise in turn and NOT t1 AND t2 stays low
     - 2.7 uV / 2.1 uV / 47 uV
   * - back-to-back ones at 10 Mb/s
     - one pulse per one, none while ``din`` is low
     - see below

The gate node reached at most 23 mV at tt, 20 mV at ss -40 C and 31 mV at
ff 125 C where no pulse was wanted. The earlier runs on the layout before
the plain inverters had stopped at the operating point of the sel1 = 0 deck
at ss -40 C; on the present netlist every deck ran. At schematic level all
256 checks passed at tt, ss -40 C and ff 125 C.

Three ones at 10 Mb/s (a rising ``din`` edge every 100 ns, ``din`` high for
50 ns) with sel1 = 0 and sel2 = 7 give three pulses and no fourth (burst
bench of ``benches/cases``, on the layout before the plain inverters, not
rerun). On the
extracted block at tt the widths are 1.107 ns three times at code 7, and
12.182, 12.322 and 12.322 ns at code 0, where the first pulse is 140 ps
shorter. At ss -40 C, code 7, they are 1.934 ns three times. The 10 to 90 %
edges at ``pulse`` into 20 fF are 80 to 84 ps at tt and 117 ps at ss -40 C.

Pattern dependence
------------------

At the slow codes the width depends on what the line did before. The bias
nets vbn and vbp have no decoupling, and the switching units kick them, so
a unit is slower after a run of edges. The former width bench stepped sel2
from one window to the next in one transient per code, and its long form at
tt (12000 steps a code, the run of commit 739f339) read code 0 widths of
4.212 and 5.683 ns at k = 2 and 3, where single edges from rest give 3.817
and 5.160 ns (the step check of commit dcac870): 0.40 and 0.52 ns of
history, on a layout that differs only around the static inverters. At code
7, where the bias nets sit at the rails, the two agree within 4 ps. The width
bench therefore times every setting from rest, and the figures of this
datasheet are those of an isolated pulse. A pulse that follows another
within a few hundred nanoseconds at a DAC code can be longer by up to that
much; the three ones at 10 Mb/s above show 140 ps at code 0. Decoupling on
vbn and vbp is the planned cure.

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

A mismatch draw of the ``delay`` bench at ss, 1.08 V, -40 C, 20 samples with
seed 4471, on a copy of the configuration with one stretch row on
``delay.unit_fast_ns`` (``signoff sim -j 2 --seed 4471 --samples 20
... delay --corner ss_cold`` on the merged netlist of commit dcac870,
2026-12-23, not a sign-off): every sample measured all eight tap crossings.
The fast unit spread from 141.56 to 147.25 ps (sigma 1.46 ps, nominal 144.73
ps), so row 1's fast end held in all 20. The slow unit spread from 2.12 to
4.55 ns (sigma 0.73 ns, nominal 2.99 ns); the latest tap7 fall came 36.3 ns
after its ``din`` edge, inside the code-0 window, which now ends 55.8 ns after
that edge. The window was 64 ns long (31.8 ns after the edge) when three of
the 20 samples of the review's draw (seed 90210) gave no tap7 fall inside
it. This is one draw of
20 at one corner; the slow unit's spread is far above the 0.13 ns that the
plan asks for at ff 125 C (finding R18), and it was not measured there.

What was not measured
---------------------

Row 6 waits for the ``power`` bench. Row 5 waits for the ``burst`` bench,
and the built block misses it at tt (section "Specification"). The isolation's
AC check ran at tt only, and the on state has no AC check, because the block
holds the switch on only during a pulse. The stretch
row of the width's spread waits for the ``mc`` bench; the one mismatch draw
above covers the delay bench at ss -40 C only. The pair bench ran on the
extracted block at tt, ss -40 C and ff 125 C only, and at code 7 only; the
back-to-back ones ran on the layout before the plain inverters. The start-up after a
supply ramp is given for the bias DAC alone (document "Delay line"). There is
no LEF view and no behavioural model yet.
