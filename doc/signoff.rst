Sign-off
========

``signoff run signoff/uwb_timing.toml`` signs off every cell, the gate-drive
cell ``uwb_gate`` and the block ``uwb_timing``: the kit's DRC deck, LVS with
sizes, extraction, the committed views against a fresh build, every bench of
the specification at the five corners and the planted faults. Only a last
line of ``SIGNOFF PASS`` is signed off. This page describes the netlist that
the benches simulate, how far it agrees with Magic's own, and what each bench
and fault costs in CI.

Merged netlist
--------------

ngspice spends its time in the PSP model of every device instance at every
Newton iteration, so a bench costs its time points times the instances of its
netlist. Magic writes every drawn finger as an instance, and the block's
extraction holds 1242 of them. Parallel fingers share all four nets in a
capacitance-only extraction, so one kit device with the multiplier ``m``
carries exactly their current and charge, provided that each net keeps the
junction area and perimeter of all the fingers it touches.

``make merged`` builds that netlist in two steps.

1. ``signoff extract signoff/uwb_timing.toml -D timing_merged= -D
   gate_merged= uwb_timing uwb_gate`` writes Magic's extraction with the
   schematic's port order and names to ``build/extracted/``. This is exactly
   the netlist that signoff itself would simulate. The two ``-D`` options
   clear the ``[vars]`` entries that name the merged netlists, because once
   ``extracted`` is set, ``signoff extract`` hands back the given netlist.
2. ``scripts/merge_fingers.py`` merges every group of ``sg13_lv_nmos`` or
   ``sg13_lv_pmos`` fingers with the same gate, bulk, unordered drain-source
   pair, W, L and other parameters into the first finger of the group, with
   ``m`` set to the number of fingers, and writes ``build/merged/NAME.spice``.

The kit's model multiplies the junction of each terminal by ``m``, as it does
the channel. The merged device therefore takes, on each of its two nets, the
summed area and perimeter of the fingers' terminals on that net divided by
``m``. The terminal order of the fingers does not matter. A merge that took
the areas by terminal order from the first finger moved the code-0 tap7
crossing by 48 ps in a review run, and Magic's ``ext2spice merge
aggressive`` keeps the first finger's areas times ``m``, which moved the
areas of seven nets by up to 20 %. Resistors, capacitors and the floating-net
resistors of signoff's netlist are kept as they are. The script checks
that the junction area and perimeter on every net and the gate width times
``m`` on every gate net are the same before and after, and stops on any card
it cannot read.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um\ :sup:`2`)
     - Instances, Magic
     - Instances, merged
     - MOS fingers into devices
   * - ``uwb_timing``
     - 7378.7
     - 1242
     - 516
     - 1212 into 486, and 30 ``rppd`` bodies
   * - ``uwb_gate``
     - 1277.2
     - 501
     - 81
     - 480 into 60, and 21 ``rppd`` bodies

``tests/test_merge_model.py`` simulates two swapped fingers with unequal
junctions and their merged device with the kit's model at tt: the drain and
source currents on, and the AC currents into the junctions off at 1 GHz,
agree within 1 ppm. The one difference is the leakage when off, which is
0.6 fA lower for one instance of ``m = 2`` than for two instances (of 556 fA,
in a deck of the two forms side by side, run on 2026-12-23 and not kept).
The same test shows that areas summed without the division by ``m`` raise
the drain's AC current by 41 % (its run of 2026-12-23).

The configuration gives the merged netlists to signoff as ``extracted`` on the
two ``[[cell]]`` entries. Signoff checks that a given netlist matches the
schematic and holds at least half of Magic's capacitance, and then simulates
it. A merged netlist with one finger missing is refused, with the device and
its two widths named. The faults rebuild with ``make`` in their copies, so
each faulted layout gets its own merged netlist.

A fault drawn in the layout alone, such as the planned metal short across the
series ladder, no longer matches the schematic, so signoff refuses its merged
netlist, while signoff's own extraction is still written when LVS fails. The
patch of such a fault therefore also removes ``extracted`` from the
configuration in its copy, and signoff simulates its own extraction of the
faulted layout, at the unmerged cost. ``shorted_gate_resistor_edge`` is
such a fault (section "Time of each bench and fault"). Under a layout fault
only the nets labelled in the top cell keep their names, so the switch gates
``gate`` and ``gate_shunt`` are ports of ``uwb_gate``: the block's schematic
then names them at its own level, and the ``edge`` bench probes
``v(xdut.gate)`` on either netlist.

The kit's mismatch model scales the threshold and mobility draws with ``m``
but draws the width and length offsets once per instance. A Monte Carlo run
on the merged netlist therefore overstates the spread that width and length
cause, and its figures are slightly pessimistic.

Agreement with Magic's netlist
------------------------------

``benches/agreement/run.sh`` runs ``signoff sim`` for the ``delay`` and
``width`` benches at tt and ss, 1.08 V, -40 C on the merged netlist and, with
the two ``-D`` options, on Magic's own, and compares every figure with
``benches/same_figures.py``: the tap crossings of the delay deck, the width of
every setting of the width deck, and every figure that the post scripts print,
each within 0.1 ps, and every pick (code and k) exactly. The table gives the
run of the benches of commit dcac870 (``RUN_DIR=/tmp/runs/lead/agree15 JOBS=2
benches/agreement/run.sh``, 2026-12-23), in which the width bench runs every
setting from rest (section "Short benches and their long forms").

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures
     - Largest difference
     - Outcome
   * - ``delay``, tt
     - 14
     - 0.000 ps
     - agree
   * - ``delay``, ss -40 C
     - 14
     - 0.010 ps
     - agree
   * - ``width``, tt
     - 68
     - 7.21 ps (code 1, k = 2)
     - 36 widths at codes 0 to 6 apart; every printed figure within 0.1 ps
       and every pick equal; code 7 within 0.03 ps
   * - ``width``, ss -40 C
     - 68
     - 13.36 ps (code 0, k = 4)
     - 45 widths at codes 0 to 6 apart; every printed figure within 0.1 ps
       and every pick equal; code 7 within 0.005 ps

The delay bench agrees at both corners, and so do the width bench's code-7
widths, which decide the 0.5 ns row at four corners, and every figure that it
prints. At the DAC codes the widths are not inside the 0.1 ps limit: at tt
the largest differences by code, from 0 to 6, are 6.4, 7.2, 2.5, 4.7, 1.5,
0.3 and 0.1 ps, and at ss -40 C 13.4, 9.4, 10.8, 8.4, 2.3, 0.9 and 0.2 ps.
This is a finding against the width bench rather than the merge: the two
netlists differ only in the rounding of sums over fingers, which is enough
to change the simulator's step choices at a step of a twentieth of a slow
unit, and the same bench at a quarter of that step moves the DAC-code widths
by as much (next section). In the run of commit 739f339, with 12000 steps a
code, the two netlists agreed within 0.1 ps at ss -40 C and within 0.67 ps
at tt. The limit of 0.1 ps stands; the width bench's figures at DAC codes
carry an error of this size (up to 13 ps at ss -40 C) until its step there
is reworked.

Short benches and their long forms
----------------------------------

The ``delay`` bench holds a step of 5 ps over the code-7 transient and 32 ps
over the 112 ns code-0 transient. The ``width`` bench runs every setting
(code, k) with sel1 = 0 as a single ``din`` edge from rest, so no pulse
depends on the one before it through the undecoupled bias nets (finding
R19). For each code a coarse probe at k = 7 measures that corner's tap falls
and the path from tap7 to the end of the pulse, and each k then runs until
its own tap has fallen and one path and one unit more have passed, at a step
of a twentieth of the unit, capped at 5 ps, which is every code-7 setting.
The deck sets ``reltol`` to 1e-4: at the default, DAC-code widths moved by up
to 75 ps between 20 and 80 steps a unit, and the tt 2 ns pick changed from
(0, 1) to (5, 6) (``RUN_DIR=/tmp/runs/lead/step benches/step_check/run.sh``
on a working copy without the option, 2026-12-23, not committed).

``benches/step_check/run.sh`` checks both benches once, outside CI. It runs
each through ``signoff sim`` at every corner, then, from the decks that
signoff wrote, a long form at a quarter of every step (the delay bench at
1.25 ps and 8 ps, the width bench at 80 steps a unit capped at 1.25 ps), and
for the width bench a wide form that also lengthens each window by five units
and 2 ns. It compares every tap crossing, every width and every printed
figure with ``benches/same_figures.py`` within 1 ps, and every pick exactly.
Since every setting of the width bench is a single edge from rest, its long
form is also the check against single edges from rest at the settings that
decide row 2. The table gives the run of the benches of commit dcac870
(``RUN_DIR=/tmp/runs/lead/step15 JOBS=5 benches/step_check/run.sh``,
2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay``, printed figures (ps)
     - ``delay``, tap crossings (ps)
     - ``width``, printed figures (ps)
     - ``width``, code-7 widths (ps)
     - ``width``, DAC-code widths (ps)
   * - tt, 1.2 V, 27 C
     - 0.59
     - 2.62 (code 0, tap7 fall)
     - 0.96 (2 ns pick)
     - 0.41
     - 5.50 (code 1, k = 7)
   * - ss, 1.08 V, -40 C
     - 0.23
     - 2.07 (code 0, tap7 rise)
     - 0.61 (2 ns pick)
     - 0.25
     - 11.17 (code 0, k = 7)
   * - ss, 1.08 V, 125 C
     - 0.54
     - 2.79 (code 0, tap7 fall)
     - 3.38 (2 ns pick, code 3, k = 2)
     - 0.32
     - 10.33 (code 1, k = 6)
   * - ff, 1.32 V, -40 C
     - 0.49
     - 2.67 (code 0, tap7 rise)
     - 1.63 (2 ns pick, code 3, k = 4)
     - 0.28
     - 4.54 (code 0, k = 1)
   * - ff, 1.32 V, 125 C
     - 0.58
     - 3.66 (code 0, tap7 rise)
     - 1.37 (2 ns pick, code 4, k = 6)
     - 0.35
     - 4.35 (code 1, k = 6)

Each entry is the largest difference between the short form and the long
form. Every pick (code and k) is the same in both forms at every corner, and
the wide form of the width bench gives every width of the long form to the
printed digits (0.000 ps) at every corner, so the windows are long enough.

What meets the 1 ps limit: every figure of the delay bench that row 1
reads, every code-7 width, and so the 0.5 ns pick at the four corners where
it lies at code 7, and the least step, which lies at code 7 at every corner.
At ss -40 C the 0.5 ns pick (code 7, k = 1) reads 0.5411 ns in the bench and
0.5411 ns in the long form (0.06 ps apart), 8.9 ps under 0.55 ns.

What misses it, a finding that stays open (R16 and R19 of the design review):

- the delay bench's code-0 tap crossings, 2.1 to 3.7 ps apart at the 32 ps
  step. Row 1 reads them as a difference over seven units, so
  ``unit_slow_ns`` stays within 0.6 ps;
- the width bench's widths at the DAC codes, up to 5.5 ps at tt and 11.2 ps
  at ss -40 C, and with them the 2 ns pick at three corners, 1.4 to 3.4 ps
  apart, and the 0.5 ns pick at ff 125 C (code 3, k = 1), 0.22 ps apart.
  The 2 ns picks are 130 ps or more inside their limits and the 0.5 ns pick at
  ff 125 C 44 ps, so row 2 holds in either form. A step of a twentieth of a
  unit is 150 ps at code 0 at ss -40 C. The long form took 523 to 567 s a
  corner against 231 to 251 s for the bench in the same run, and the width
  bench is already over its CI share (section "Time of each bench and
  fault"), so a finer step at the DAC codes waits for a cheaper cure:
  decoupling on ``vbn`` and ``vbp``, which would also remove the history
  that made the bench run from rest.

Time of each bench and fault
----------------------------

Signoff runs every bench at every corner in one pool of threads, one thread a
run, and then the faults, one thread each and two at a time. The table gives
the time points (the data rows of each transient, summed over the deck) and
the seconds of each run, from ``scripts/time_table.py`` on the sign-off
folder of ``.ci/run`` on a clean clone of commit d86217f pinned to two cores
(``taskset -c 0,1``) with an empty HOME, 2026-12-23, the first run with the
gate-drive cell in the block. Each run had a core to itself, so its seconds
are one-thread seconds. In that run the build of the ``wide_starving_pfet``
fault failed, because the gate-drive cell stood at a fixed place while the
faulted line grew; commit bc0831a places the cell from the pulse buffer, and
the fault's time below is that of the run of commit a34788b.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Seconds
   * - ``delay``
     - tt
     - 5542
     - 59.1
   * - ``delay``
     - ss -40 C
     - 5542
     - 55.4
   * - ``delay``
     - ss 125 C
     - 5542
     - 53.4
   * - ``delay``
     - ff -40 C
     - 5543
     - 55.0
   * - ``delay``
     - ff 125 C
     - 5543
     - 52.6
   * - ``width``
     - tt
     - 19243
     - 467.5
   * - ``width``
     - ss -40 C
     - 21258
     - 567.5
   * - ``width``
     - ss 125 C
     - 20635
     - 498.4
   * - ``width``
     - ff -40 C
     - 19439
     - 528.0
   * - ``width``
     - ff 125 C
     - 18905
     - 457.5
   * - ``edge``
     - tt
     - 2552
     - 30.2
   * - ``edge``
     - ss -40 C
     - 2550
     - 37.7
   * - ``edge``
     - ss 125 C
     - 2549
     - 31.4
   * - ``edge``
     - ff -40 C
     - 2554
     - 31.9
   * - ``edge``
     - ff 125 C
     - 2553
     - 30.6
   * - ``rf``
     - tt
     - 3752
     - 66.5
   * - ``rf``
     - ss -40 C
     - 3752
     - 61.8
   * - ``rf``
     - ss 125 C
     - 3751
     - 62.3
   * - ``rf``
     - ff -40 C
     - 3752
     - 65.4
   * - ``rf``
     - ff 125 C
     - 3753
     - 73.4

With the gate-drive cell in the block (575 merged instances, 496 before) the
delay bench costs 9.9 ms a time point against 7.4 ms, and the width bench
25.3 ms against 16.3 ms over 14 % more points. The cell's drivers, ladders
and switch switch on every pulse of both benches, and the cost grew by far
more than the count of instances; the Newton iterations of the two runs were
not compared, so the cause is not known yet. The ``edge`` bench costs 12.7 ms a
point and the ``rf`` bench 17.6 ms.

The faults are listed in the configuration longest first.

.. list-table::
   :header-rows: 1

   * - Fault
     - Fails
     - Runs
     - Time points
     - Build (s)
     - Run (s)
   * - ``shorted_gate_resistor_edge``
     - ``spec:edge_slow``
     - ``edge`` at the five corners, signoff's own extraction of the faulted
       copy
     - 12747
     - 2.0
     - 584.8
   * - ``small_shunt``
     - ``spec:isolation``
     - ``rf`` at the five corners, merged netlist of the faulted copy
     - 18758
     - 15.0
     - 383.9
   * - ``wide_starving_pfet``
     - ``spec:unit_delay_slow``
     - ``delay`` at the five corners, merged netlist of the faulted copy
     - 27714
     - 9.9
     - 208.8 (run of commit a34788b, before the gate-drive cell)
   * - ``no_delay_line_ring``
     - ``make check-rings``
     - the ring rule on the faulted block
     - none
     - 1.4
     - 1.0

The unmerged extraction of the shorted layout costs 45.9 ms a point, 3.6
times the merged ``edge`` bench.

Against the allocation, in one-thread seconds:

.. list-table::
   :header-rows: 1

   * - Step
     - Plan's allocation
     - Allocation, rebalanced at commit 86723f7
     - This run
   * - ``delay``, five corners
     - 200
     - 210
     - 275.5
   * - ``width``, five corners
     - 900
     - 1450
     - 2518.9
   * - ``edge``, five corners
     - 150
     - 150
     - 161.8
   * - ``rf``, five corners
     - 400
     - 400
     - 329.4
   * - ``burst``, five corners
     - 300
     - 300
     - not built
   * - ``power``, five corners
     - 250
     - 250
     - not built
   * - ``mc``, 40 samples at tt
     - 350
     - 350
     - not built
   * - Spec stage on two cores
     - about 1,300 s
     - about 1,560 s
     - 1661 s
   * - Faults on two cores: the two shorted gate resistor faults (unmerged),
       ``small_shunt``, ``wide_starving_pfet``, ``no_delay_line_ring``
     - about 1,200 s
     - about 1,200 s
     - 588 s with three of the four built faults (the fourth failed to
       build)
   * - Whole run on two cores
     - about 46 min
     - about 50 min
     - 2313 s (38.6 min)

This run is not inside the allocation. The width bench takes 2519 s against
its share of 1450 s, the delay bench 276 s against 210 s, and the spec stage
1661 s against about 1,560 s, while the ``edge`` and ``rf`` benches stay
inside theirs. The whole run, at 38.6 minutes, is inside the 60 minutes, but
with the ``burst``, ``power`` and ``mc`` benches and the side-lobe fault at
their shares, the fourth fault built, and the delay and width benches as
they are now, it would come to about 53 minutes, so the allocation is not
rebalanced again here: the cost that the gate-drive cell adds to the delay
and width benches is an open finding, to be found and cut before those
benches land rather than given more of the hour.
