Design review table
===================

This table follows the findings R1 to R13 of the design review of the first
release, the cases of the second review of the plan, and the findings of the
review after three more landings as they are taken up. Each row gives the
failing case in short, its severity, what the project did about it, and the
test or run that covers it. "Not built yet" means the part the finding
concerns does not exist in this repository, and its row stays on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Fully on, the plan's sizes miss 0.15 ns at ss, 1.08 V, -40 C.
     - high
     - Stages resized at schematic level: stage 1 inverter 0.5/1 um and stage 2
       0.75/1.5 um per finger, two fingers each, starving devices four times the
       inverter width in eight fingers. Fully on, the unit is 112.6 ps at ss,
       1.08 V, -40 C (size set ``layout`` of the sizing bench), and 132.6 ps on
       the extracted cell with the same loads (run2 of
       ``benches/delay_cell/run.sh``, 17.4 ps margin). Code 7 takes the
       starving gates to the rails: the DAC cuts its diodes at code 7, so vbn
       goes to vdd and vbp to vss. On the extracted block, code 7 is 111.3 ps
       at ss, -40 C without the muxes and 144.0 ps with them, a margin of
       only 6 ps, because each tap carries 6.9 to 8.6 fF of wiring.
     - Sizing run ``benches/sizing/run.sh``; extracted unit delay in the delay
       cell characterisation (document "Delay cell", section "Results"); the
       ``delay`` bench at all five corners (document "Delay line", section
       "Extracted block").
   * - R2
     - A linear current DAC leaves no 2 ns setting at some corner.
     - high
     - Geometric trim law: bit 2 scales the reference by a switched diode leg
       (S about 8), bits 0 and 1 add legs of 0.67 and 2.33 units over one, code
       7 cuts both diodes so the bias nets go to the rails. At schematic level
       the worst code step is 1.72 to 2.06, and 0.5, 1 and 2 ns each have a
       setting within 10 % at all five corners. Steps of 1.5 or less, which
       this finding asked for, are out of reach with this law and three bits:
       the least possible worst step is 1.61 (law model in ``benches/bias``).
       The block is judged on the width rows of the specification.
     - Width study of document "Delay line" (``benches/bias/run.sh``, size set
       ``chosen``); the ``width`` bench on the extracted block (document
       "uwb_timing datasheet", section "Pulse width").
   * - R3
     - DAC switches cannot raise VBN, or the code comes out inverted.
     - high
     - NMOS sinks switched at the source by NMOS switches with full gate drive,
       summed into the PMOS diode that sets vbp; a PMOS copy feeds the NMOS
       diode that sets vbn. Built as the cells ``uwb_bias_ref``,
       ``uwb_bias_vbp`` and ``uwb_bias_vbn`` in the block.
     - ``delay`` bench on the extracted block at codes 7 and 0; the DC values
       of vbn and vbp at every code and the start-up runs in document "Delay
       line".
   * - R4
     - The largest resistor code gives a falling edge under 1.0 ns at ff, -40 C.
     - high
     - Bypass gates sized first (20 fingers of 0.75/1.5 um with plain drivers
       ending in 40 fingers: 0.190 ns at code 0, ss, 125 C), then the unit
       with those gates in place (one body of 0.5 x 1.3 um: 1.216 ns at
       code 7, ff, -40 C). The ladder needs 5.2 kohm at bcs, -40 C, not the
       8 kohm of the plan, because the off bypass gates load the inner nodes.
       Built in the cell ``uwb_gate``; the code law folds from code 3 to 4.
     - Schematic-level bench of document "Gate drive sizing"; the extracted
       cell at five corners (document "Gate drive characterisation"): slow
       edge 1.341 ns at ff, -40 C and 1.345 ns at ff, 125 C, fast edge
       0.191 ns at ss, 125 C. On the block, the ``edge`` bench in sign-off
       at five corners: slow edge 1.345 ns at ff, -40 C (0.345 ns margin),
       fast edge 0.192 ns at ss, 125 C (document "uwb_timing datasheet",
       section "Switch gate edges"), and ``benches/edge/hand.sh``, the slow
       edge at tt against 2.2 R C of the ladder and the gate charge.
   * - R5
     - The ``small_shunt`` fault may not fail row 4.
     - high
     - None to the switch: a design is not made worse to catch a fault. The
       fault is planted as specified (``tests/faults/small_shunt.patch``).
       On the extracted cell it takes the least isolation to 29.12 to
       29.56 dB, under the 30 dB of row 4 at every corner by 0.4 to 0.9 dB,
       against 36.43 dB at least for the clean cell. The extracted coupling
       of ``rfin`` to ``rfout`` leaves the clean cell less isolation than the
       plan's schematic figure, so the shunt matters more than feared. The
       margin is thin.
     - Isolation decks on the faulted extraction (document "Gate drive
       characterisation", section "The small_shunt fault"), and on the block
       the ``small_shunt`` ``[[fault]]`` entry in ``signoff run`` with the
       ``rf`` bench: 29.12 to 29.55 dB with the fault, under 30 dB at all
       five corners, against 36.42 dB at least for the clean block (document
       "RF bench of the block").
   * - R6
     - The shunt gate's time constant is half the series gate's.
     - medium
     - The shunt ladder has half the bypass gates and a unit of about 1.8
       times the series one. Twice the unit left the shunt edges 11 to 14 %
       slower at code 7; the chosen unit brings them within 3.2 % at all five
       corners, at schematic level with 10 fF on each gate, and within 2.5 to
       4.1 % on the extracted cell.
     - Documents "Gate drive sizing", section "Matching of the two gates",
       and "Gate drive characterisation"; on the block the ``edge`` bench
       prints the shunt edges, 2.4 to 3.9 % slower than the series edges at
       rsel 7 at all five corners. The ``burst`` bench is not built yet.
   * - R7
     - Insertion loss cannot be measured with the pulse held high.
     - medium
     - Measured on the flat top of the longest pulse in the block (trim
       code 0, k = 7, rsel 0), four carrier cycles from 7.5 ns, with the
       gate edges 1.14 ns or more before and 1.65 ns or more after the
       window at every corner; the deck writes no table if the window comes
       within 0.5 ns of an edge. 1.311 dB at tt and 1.876 dB at ss, 125 C,
       against 2 dB.
     - The block's ``rf`` bench in sign-off (document "uwb_timing
       datasheet", section "RF switch").
   * - R8
     - A metal short across the ladder crashes the edge bench.
     - high
     - Separate buffers for ``pulse`` and the ladder input after the hold
       leaf, built in the block's gate row, and the block places
       ``uwb_gate`` on the ladder buffer's output. In ``uwb_gate`` the ladder
       inputs, the driver outputs, carry no label, and ``gate`` and
       ``gate_shunt`` are ports, labelled in the block's top cell.
     - LVS of the block; the ``shorted_gate_resistor_edge`` fault in
       ``signoff run``, whose faulted layout runs the ``edge`` bench to its
       end and fails row 3's slow edge (0.044 ns at ff, -40 C in a
       ``signoff sim`` of the faulted copy). The side-lobe half is not built
       yet.
   * - R9
     - The ring rule either fails clean delay cells or misses the ring fault.
     - high
     - Cells placed inside a group ring take ``ring none``; the rule runs on
       cells whose dict asks for a ring and on the block, whose delay line,
       bias cells and reference cell stand in three p-tap rings.
       ``uwb_delay_cell_ringed`` is the ringed stand-alone instance.
     - ``tests/test_guard_ring.py`` (ringed cell passes, gap, uncontacted ring,
       device outside, unringed cell fails); ``make check-rings`` on the block;
       the ``no_delay_line_ring`` fault, which signoff's faults check runs.
   * - R10
     - Benches do not fit the CI limit with the carrier on everywhere.
     - high
     - Carrier-off benches with step limits by count: the ``delay`` bench
       holds a step of 5 ps at code 7 and 32 ps at code 0, and the ``width``
       bench a twentieth of the unit, at most 5 ps, for each setting (R16).
       The carrier-on benches are not built yet.
     - The CI time of each landing, in the closing notes.
   * - R11
     - The slowest code was budgeted at the wrong corner.
     - medium
     - Code 0 sized at ff, 125 C, which is the corner that sets it: 0.909 ns
       there at schematic level with the mux loads on the taps, and 1.112 ns
       on the extracted block with the muxes, after the reference chain was
       set for it.
     - ``delay`` bench at ff_hot and ff_cold on the extracted block.
   * - R12
     - Own pending rows cover nothing in signoff; a missing block layout fails.
     - medium
     - The block joined the sign-off configuration with its own schematic
       and its floorplan together; ``make check-pending`` fails a ``tupra:`` row
       whose part exists, a part neither built nor listed, and a garbled row.
     - ``tests/test_check_pending.py``; ``make check-pending`` in ``make test``.
   * - R13
     - The plan's fan-out-of-4 delay was wrong.
     - medium
     - The plan's table was corrected. The sizing run found the plan's fully-on
       estimate low as well: its sizes give 146 ps at ss, -40 C with the mux
       gates on, against the plan's 135 ps.
     - Nothing further; signed-off figures come from the ``delay`` bench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 32 26

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The gate computes t1 AND NOT t2. With sel2 below sel1 and ``din`` falling,
       the earlier tap falls first and the switch passes a burst of
       (sel1 - sel2) units; with sel1 equal to sel2 the inverter delay leaves a
       glitch on the rising edge.
     - A static compare of the selects (three equality and three
       greater-than leaves with two inverters) holds the gate output at
       ``vss`` through a hold leaf unless sel2 is above sel1. Built in the
       block, in the free ends of the mux rows.
     - The pair bench of ``benches/cases`` (all 64 select pairs over both
       ``din`` edges at code 7) on the extracted block; document
       "uwb_timing datasheet", section "Special cases".

Review of the plan after three more landings
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - The CI budget does not fit 60 minutes on two cores once the gate-drive
       cell, the carrier benches, the Monte Carlo bench and three more faults
       are in.
     - high
     - The block and ``uwb_gate`` are signed off on signoff's own extraction
       with parallel fingers merged into one kit device with ``m``, each net
       keeping the junction area and perimeter of its fingers
       (``scripts/merge_fingers.py``, given to signoff as ``extracted``):
       1242 instances become 516 and 501 become 81. The delay bench agrees
       with Magic's netlist to 0.001 ps at tt and ss -40 C. The width bench
       does not agree at the DAC codes (up to 302 ps at tt), because its
       1500-step transients are not converged there; at 12000 steps a code
       the two netlists agree (document "Sign-off", section "Agreement with
       Magic's netlist"). The time of every bench and fault stands in the
       sign-off page beside the plan's allocation.
     - ``tests/test_merge_fingers.py``; the agreement runs of commits 739f339
       and dcac870; the time table and CI time of the sign-off page. With
       the reworked width bench (R16) the two netlists agree within 0.1 ps on
       every printed figure and every code-7 width, and DAC-code widths
       stay up to 7.2 ps apart at tt and 13.4 ps at ss -40 C, which is open
       with R16.
   * - R16
     - The width bench's step error is as large as the 0.5 ns row's margin:
       at ss -40 C the pick (code 7, k = 1) read 0.543 ns in the bench and
       0.5405 ns from a single edge from rest at a 1.25 ps step, and nothing
       in CI bounded the difference.
     - high
     - Every setting runs as its own transient from rest. A coarse probe at
       k = 7 measures each code's tap falls and path at the deck's own
       corner, and each k runs until its tap has fallen and one path and one
       unit more have passed, at a twentieth of the unit and at most 5 ps, so
       every code-7 width takes 5 ps or less; ``reltol`` is 1e-4. The pick
       now reads 0.5411 ns in the bench and in its long form at 1.25 ps, 8.9
       ps under the limit (0.6 ps less margin than the review's single edge,
       from the plain inverters' layout). Open: at the DAC codes the bench's
       widths are up to 11.2 ps (ss -40 C) from the long form, and three 2 ns
       picks 1.4 to 3.4 ps, more than the 1 ps asked; every pick is the same
       in both forms and at least 130 ps inside its limits. The delay
       bench's code-0 tap crossings are 2.1 to 3.7 ps from its long form, its
       printed figures within 0.6 ps.
     - ``benches/step_check/run.sh``, run of commit dcac870 at the five
       corners (document "Sign-off", section "Short benches and their long
       forms"); CI runs the bench, and nothing in CI bounds its step error.
   * - R19
     - Shorter windows move the widths at DAC codes, because ``vbn`` and
       ``vbp`` carry history from one edge to the next, and a quarter-step
       check of a multi-edge transient cannot see it.
     - medium
     - The width bench no longer has a history: each setting is a single
       edge from rest with the code and selects held from the start. The
       former bench's long form read code 0, k = 2 and 3 at tt 0.40 and 0.52
       ns longer than single edges from rest. A wide form of the bench, with
       every window five units and 2 ns longer, gives every width of the long
       form to the printed digits at all five corners. The bias nets are
       still not decoupled, so a pulse that follows another at a DAC code is
       longer than the datasheet's isolated pulse (document "uwb_timing
       datasheet", section "Pattern dependence").
     - The wide and long forms of ``benches/step_check/run.sh``, run of
       commit dcac870.
   * - R20
     - The delay bench cannot measure every mismatch sample: in 20 samples
       at ss -40 C (seed 90210) three gave no tap7 fall inside the 64 ns
       code-0 window.
     - medium
     - The code-0 window is 112 ns, so it ends 55.8 ns after the ``din``
       edge whose tap crossings give the slow unit. A new draw of 20 samples
       at ss -40 C with seed 4471 measured every sample: slow unit 2.12 to
       4.55 ns, latest tap7 fall 36.3 ns after its edge; fast unit 141.56 to
       147.25 ps.
     - That draw, on the merged netlist of commit dcac870 (document
       "uwb_timing datasheet", section "Netlists and mismatch"); a draw with
       a new seed at each review.
   * - R21
     - Under a layout fault the merged netlist cannot be simulated: signoff
       refuses a given netlist that does not match the schematic, so a short
       drawn in the layout alone would leave the spec check unable to run.
     - high
     - The patch of ``shorted_gate_resistor_edge`` also removes ``extracted``
       from both cells in its copy, so signoff simulates its own extraction
       of the faulted layout, at the unmerged cost. Only nets labelled in
       the top cell keep their names in that extraction, so ``gate`` and
       ``gate_shunt`` became ports of ``uwb_gate``, and the block's
       schematic names them as the top cell's labels do.
     - The ``shorted_gate_resistor_edge`` fault in ``signoff run``; its time
       in the sign-off page.
   * - R22
     - Width, edge and isolation tables held only for an unloaded ``pulse``,
       ideal select and ``rsel`` drive and a 0.4 V carrier, unstated. Row 5,
       called unbuilt, is missed.
     - medium
     - Stated in the datasheet.
     - No bench.
