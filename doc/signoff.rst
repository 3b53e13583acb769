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
faulted layout, at the unmerged cost. No such fault is built yet.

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
each within 0.1 ps, and every pick (code and k) exactly. With ``LONG_STEPS``
set it also reruns each width transient with that many steps, one code a
deck, on both netlists. The table gives the run of commit 739f339
(``RUN_DIR=/tmp/runs/lead/agree/run JOBS=6 LONG_STEPS=12000
benches/agreement/run.sh``, 2026-12-23).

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
     - 0.001 ps
     - agree
   * - ``width``, tt, 1500 steps a code
     - 68
     - 302.2 ps (code 0, k = 6)
     - 52 figures apart; ``best_2ns_ns`` reads 2.102 ns at (5, 6) merged
       and 1.894 ns at (3, 3) on Magic's netlist
   * - ``width``, ss -40 C, 1500 steps a code
     - 68
     - 183.3 ps (code 0, k = 7)
     - 38 figures apart; every pick equal
   * - ``width``, tt, 12000 steps a code
     - 68
     - 0.67 ps (code 0, k = 7)
     - 67 figures within 0.1 ps; the code-0, k = 7 width, 12.52 ns long, 0.67 ps apart; every pick equal
   * - ``width``, ss -40 C, 12000 steps a code
     - 68
     - 0.001 ps
     - agree

The delay bench agrees to the printed digits at both corners, and the width
bench agrees at code 7, where the bias nets sit at the rails, to within 0.83
ps. At the DAC codes the width bench does not agree, and this is a finding
against the width bench rather than the merge. Each code's transient takes
1500 steps, which is a 220 ps step at code 0. The two netlists differ only in the
rounding of sums over fingers, and at such a step that is enough to change
the simulator's step choices, so the crossings move by up to 302 ps. Each run is
repeatable to every digit (two runs of each netlist at tt gave the same
values). At 12000 steps a code the two netlists agree as the table shows, so
the merge is exact and the short width bench is not converged at the DAC
codes. The same long form also shows how far the short bench is from it:
against it the short bench's widths are off by up to 332 ps at code 0 and 24 ps at code 7 at tt, and by up to 168 ps at code 1 and 8.8 ps at code 7 at ss -40 C, where its 0.5 ns pick reads 0.5430 ns against 0.5405 ns in the long form. Both widths of the tt 2 ns pick lie inside 1.8 to 2.2 ns, so
row 2 holds on either netlist, but a figure of the width bench at a DAC code
carries an error of this size until its steps are reworked (issue "Plain
static inverters, and short benches that measure what they claim", findings
R16 and R19 of the design review).

Time of each bench and fault
----------------------------

Signoff runs every bench at every corner in one pool of threads, one thread a
run, and then the faults, one thread each and two at a time. The table gives
the time points (the data rows of each transient, summed over the deck) and
the seconds of each run, from ``scripts/time_table.py
build/signoff/uwb_timing`` after ``.ci/run`` on a clean clone of commit
34d9bd1 pinned to two cores (``taskset -c 0,1``) with an empty HOME,
2026-12-23. Each run had a core to itself, so its seconds are one-thread
seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Seconds
   * - ``delay``
     - tt
     - 4042
     - 33.3
   * - ``delay``
     - ss -40 C
     - 4042
     - 29.6
   * - ``delay``
     - ss 125 C
     - 4042
     - 30.7
   * - ``delay``
     - ff -40 C
     - 4043
     - 27.3
   * - ``delay``
     - ff 125 C
     - 4043
     - 28.4
   * - ``width``
     - tt
     - 13665
     - 145.5
   * - ``width``
     - ss -40 C
     - 13615
     - 150.4
   * - ``width``
     - ss 125 C
     - 13611
     - 143.0
   * - ``width``
     - ff -40 C
     - 13744
     - 133.2
   * - ``width``
     - ff 125 C
     - 13708
     - 133.4

The delay bench costs 7.4 ms a time point and the width bench 10.3 ms, whose
DAC codes take more Newton iterations a point.

The faults are listed in the configuration longest first.

.. list-table::
   :header-rows: 1

   * - Fault
     - Fails
     - Runs
     - Time points
     - Build (s)
     - Run (s)
   * - ``wide_starving_pfet``
     - ``spec:unit_delay_slow``
     - ``delay`` at the five corners, merged netlist of the faulted copy
     - 20214
     - 5.1
     - 134.9
   * - ``no_delay_line_ring``
     - ``make check-rings``
     - the ring rule on the faulted block
     - none
     - 0.7
     - 0.5

Against the plan's allocation, in one-thread seconds on the merged netlist:

.. list-table::
   :header-rows: 1

   * - Step
     - Allocation for the first release
     - This run
   * - ``delay``, five corners
     - 200
     - 149.3
   * - ``width``, five corners
     - 900
     - 705.4
   * - ``edge``, five corners
     - 150
     - not built
   * - ``rf``, five corners
     - 400
     - not built
   * - ``burst``, five corners
     - 300
     - not built
   * - ``power``, five corners
     - 250
     - not built
   * - ``mc``, 40 samples at tt
     - 350
     - not built
   * - Spec stage on two cores
     - about 1,300 s
     - 504.5 s
   * - Faults on two cores: the two shorted gate resistor faults (unmerged),
       ``small_shunt``, ``wide_starving_pfet``, ``no_delay_line_ring``
     - about 1,200 s
     - 140.5 s, with the two faults that are built
   * - Build, own tests, DRC, LVS and both extractions
     - 4 min
     - 36 s (DRC, LVS and extraction 13 to 14 s each)
   * - Whole run on two cores
     - about 46 min
     - 681 s

Both built benches stay inside their shares, so the allocation is not
rebalanced. The width bench's share must also carry the finer steps that its
rework needs.

The whole of ``.ci/run`` took 681 s on two cores, against 1751 s for the
same rows on Magic's netlist at the review.
