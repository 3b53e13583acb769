Muxes and AND gate
==================

Two 8:1 muxes pick the taps t1 (``sel1``) and t2 (``sel2``) of the delay line.
Each is a tree of seven transmission gate leaves, minimum size on the taps.
The line's buffer inverts, so the taps fall on a rising ``din``, and the gate
forms NOT t1 AND t2, which pulses on that edge. A static compare of the selects
holds the gate output at ``vss`` unless sel2 is above sel1, and two buffers
drive ``pulse`` and the ladder input ``gate_drive``. The netlist, sizes and
benches are in ``benches/mux``, described in the document "Tap muxes, AND gate and pulse buffers".

In the chosen arrangement the block's buffer drives one more starved unit,
whose output is tap0, so that every tap has the same starved edge. Each mux
output is restored by an inverter pair before the gate leaf. The gate leaf's
s comes from a third inverter and its sb from an always-on leaf, so both
switch together. The t2 path has four more inverters than the t1 path, which
widens every pulse by about 50 to 140 ps, depending on the corner. The pulse
is restored by an inverter pair before the hold leaf.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``din``
     - in
     - data, a pulse follows each rising edge
   * - ``trim[2:0]``
     - in
     - unit delay code, 7 fastest
   * - ``sel1[2:0]``, ``sel2[2:0]``
     - in
     - taps of the pulse start and end, width k = sel2 - sel1 units
   * - ``pulse``
     - out
     - buffered copy of the gate pulse, for a probe or pad of 20 fF
   * - ``vdd``, ``vss``
     - supply
     -

Width
-----

The width is k units plus an offset, where a unit is (t(tap7) - t(tap0)) / 7
at vdd/2. The width bench prints the offset of each setting as the width less
the time from tap0 to tap k. Two things set it. The paths after the muxes add
a fixed part, which the four extra inverters on the t2 path make positive.
A second part depends on the edges at the taps. With the block's buffer on
tap0, tap0 has a sharp edge while the other taps have the slow edges of
starved stages, and the mux and restore inverters delay a slow edge more, so
the offset grew from a few tens of ps at code 7 to over 300 ps at code 0. A
unit on tap0 removes most of that part. Tap7 still differs from the others,
since no unit follows it, and pulses that end on tap7 come out shorter than
the others, by up to about 40 ps at tt and 260 ps at ss -40 C, code 0.

You can run the chosen arrangement with
``benches/mux/run.sh case width bal CORNER 4000`` (default arrangement
``unit-plain-delay4``). The runs below were made on 2026-12-22 at schematic
level, all eight codes, with ``RUN_DIR=/tmp/runs/muxstudy/r8``. The figures
of ``benches/width.py`` come from the same logs.

.. list-table::
   :header-rows: 1

   * - Corner
     - k = 1, 2 at code 7 (ns)
     - Offset at code 0 (ps)
     - Offset at code 7 (ps)
     - Least step (ps)
     - Nearest 0.5, 1, 2 ns (ns)
   * - tt
     - 0.141, 0.227
     - 81 to 128
     - 70 to 88
     - 59
     - 0.495, 1.013, 1.977
   * - ss -40 C
     - 0.222, 0.356
     - 2 to 266
     - 108 to 133
     - 94
     - 0.509, 1.022, 1.994
   * - ss 125 C
     - 0.222, 0.357
     - 102 to 191
     - 110 to 139
     - 91
     - 0.522, 1.022, 1.928
   * - ff -40 C
     - 0.099, 0.156
     - 34 to 69
     - 51 to 63
     - 39
     - 0.491, 1.022, 2.073
   * - ff 125 C
     - 0.107, 0.172
     - 58 to 91
     - 55 to 71
     - 42
     - 0.529, 0.993, 1.938

Every k from 1 to 7 at every code gives a pulse that crosses vdd/2 at
``pulse`` at all five corners, and the width rises with k by at least 39 ps.
At each corner some setting lies within 10 % of 0.5, 1 and 2 ns. The offset
ranges cover k = 1 to 7. Without k = 7 the range at ss -40 C, code 0, is 194
to 266 ps.

Attempts
--------

The arrangements below were run at tt with size set ``bal`` (one with
``big``), codes 0 and 7, by
``ARRANGEMENT=A CODES="0 7" benches/mux/run.sh case width SIZE tt 4000`` with
``RUN_DIR=/tmp/runs/muxstudy/r7``, on 2026-12-22. A dash is a pulse that did
not reach vdd/2 at ``pulse`` within its window. The offset at code 7 covers
only the k that gave a pulse, and a pulse just above the limit reads short,
hence the large negative offsets at k = 3.

.. list-table::
   :header-rows: 1

   * - Arrangement, size
     - k = 1 at code 7 (ns)
     - k = 2 at code 7 (ns)
     - Offset at code 0 (ps)
     - Offset at code 7 (ps)
   * - ``buffer-plain-pair``, ``bal`` (planned)
     - (none)
     - (none)
     - 315 to 393
     - -101 to -1
   * - ``unit-plain-pair``, ``bal``
     - (none)
     - (none)
     - -17 to 21
     - -97 to -2
   * - ``buffer-plain-fast``, ``bal``
     - (none)
     - (none)
     - 299 to 359
     - -27 to -17
   * - ``unit-plain-fast``, ``bal``
     - (none)
     - (none)
     - -53 to 10
     - -28 to -18
   * - ``unit-plain-delay2``, ``bal``
     - (none)
     - 0.165
     - 6 to 57
     - 24 to 35
   * - ``unit-level1-delay2``, ``bal``
     - (none)
     - 0.164
     - 8 to 53
     - 24 to 35
   * - ``unit-level2-delay2``, ``bal``
     - (none)
     - 0.165
     - -14 to 58
     - 24 to 34
   * - ``unit-plain-delay4``, ``bal`` (chosen)
     - 0.141
     - 0.227
     - 81 to 128
     - 70 to 88
   * - ``unit-level1-delay4``, ``bal``
     - 0.140
     - 0.227
     - 74 to 123
     - 69 to 88
   * - ``unit-plain-delay4``, ``big``
     - 0.143
     - 0.225
     - 69 to 114
     - 71 to 84

The unit on tap0 alone brings the offset at code 0 from over 300 ps to a few
tens of ps. The matched gate alone makes the pulse edges cleaner but leaves
the pulse at code 7 about 20 ps short of k units, and a pulse of 70 ps then
does not open the gate leaf long enough. A probe deck at k = 1, code 7, tt,
run on 2026-12-22 and not kept, showed the gate leaf's output at 0.51 V peak
with ``unit-plain-fast``. With two more inverters on the t2 path it reached
0.99 V, but the pulse still died in the output pair and hold leaf. Four inverters bring k = 1 through. Restore pairs
after the first or second mux level changed the code 7 figures by no more than
1 ps, so they are not used. ``big`` made no useful difference.

The tap7 difference was tried at ss -40 C, code 0, where it is largest, with
``ARRANGEMENT=A CODES=0 benches/mux/run.sh case width bal ssc 4000`` and
``RUN_DIR=/tmp/runs/muxstudy/r7``, on 2026-12-22 (``unit-plain-delay4`` from
the five corner runs).

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Offset, k = 1 to 6 (ps)
     - Offset, k = 7 (ps)
   * - ``unit-plain-delay4`` (chosen)
     - 194 to 266
     - 2
   * - ``unit-level1-delay4``
     - 175 to 219
     - 33
   * - ``ends-plain-delay4``
     - 201 to 359
     - 89
   * - ``ends-level1-delay4``
     - 161 to 262
     - 188

Only the dummy unit after tap7 together with restore pairs after the first
level brings k = 7 into the range of the other k. It costs 16 inverters and
a unit, and it ran at this one corner and code only, so it is not chosen.

Select pairs
------------

The pair bench runs each of the 64 (sel1, sel2) pairs over both ``din``
edges, in eight decks of one sel1, and ``benches/mux/pairs.py`` checks them
together. These runs were made on 2026-12-22 at code 7 with
``benches/mux/run.sh pairs bal CORNER 4500 code=7``.

.. list-table::
   :header-rows: 1

   * - Arrangement, corner
     - Outcome
     - Largest unwanted excursion at ``gate``, ``pulse`` (V)
     - Largest while the selects change, ``gate`` (V)
   * - ``buffer-plain-pair``, tt
     - 20 of 256 checks fail, every pair of k = 1 and 2 at ``pulse``
     - 0.011, 0.0001
     - 0.055
   * - ``unit-plain-delay4``, tt
     - all pass
     - 0.0014, 0.00001
     - 0.051
   * - ``unit-plain-delay4``, ss -40 C
     - all pass
     - 0.0091, 0.239
     - 0.040
   * - ``unit-plain-delay4``, ff 125 C
     - all pass
     - 0.0019, 0.00005
     - 0.054

The first row ran with ``RUN_DIR=/tmp/runs/muxstudy/r3`` before the
arrangement files were split out, on the same circuit, and the others with
``RUN_DIR=/tmp/runs/muxstudy/r8``. The 0.239 V at ss -40 C is no glitch. It
is the falling edge of the wanted pulse of sel1 = 3, sel2 = 7, which crosses
vdd/2 only 22 ps before the bench's window of the falling ``din`` edge opens.
At a slower setting that tail would fail the check, so give the rising edge a
longer window before you run the pair bench at slow codes.

Back-to-back ones
-----------------

The burst bench sends three ones at 10 Mb/s with sel1 = 0 and sel2 = 7. It
ran at tt on 2026-12-22 with
``RUN_DIR=/tmp/runs/muxstudy/r8 benches/mux/run.sh case burst bal tt 30000``.

.. list-table::
   :header-rows: 1

   * - Code
     - Widths of the three pulses (ns)
     - ``pulse`` edges, 10 to 90 % (ps)
     - ``gate_drive`` edges into 50 fF (ps)
   * - 0
     - 9.490, 9.522, 9.522
     - 58 to 62
     - 83 to 87
   * - 7
     - 0.571, 0.571, 0.571
     - 58 to 62
     - 82 to 88

The first pulse at code 0 is 32 ps shorter than the later two, and no fourth
pulse follows the third (``pulse`` stays below 1 uV after it).

In the block
------------

The block builds the chosen arrangement from the project's cells, so its
inverters are unstarved ``delay_cell`` stages with their starving devices at
the rails, not the plain inverters of the study. The restore inverters of
size r are ``uwb_inverter_small`` (0.75/1.5 um over a starving pair twice as
wide, about 0.5/1 um on its own), and those of size 2r are ``uwb_inverter``
(about 1.2/2.4 um). The four delay inverters of the t2 path are
``uwb_inverter_small``, the AND, always-on and hold leaves are
``uwb_mux_leaf_gate`` (0.6/1.2 um in two fingers), the compare leaves
``uwb_mux_leaf_min`` and its inverters ``uwb_inverter_small``. Each
always-on leaf passes its a input with s at vdd and sb at vss, and its b
input is held at vss. The gate and hold leaves take their data on b, from an
abutted neighbour or a short jog, and ``vss`` on a.

On the extracted block the paths are slower than in the study. The far taps
reach the third mux level over up to 80 um of Metal4 through minimum first
level gates, so the mux path from tap7 takes about twice as long as from
tap1 (473 against 245 ps at tt, code 7, from tap to t2 at vdd/2, in a deck
of the extracted block run by hand on 2026-12-22 and not kept), and the
offset grows with k. The
widths and offsets on the extracted block are in the document "uwb_timing
datasheet".

What was not run
----------------

The attempts ran at tt only, and at codes 0 and 7 only. The pair bench ran
at code 7 only and not at ss 125 C or ff -40 C, and the burst bench at tt
only. These schematic runs have no wiring and no mismatch.
