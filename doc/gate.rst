Gate drive
==========

The cell ``uwb_gate`` drives the two gates of the RF switch from the digital
pulse. A plain input inverter feeds two driver chains. The series chain ends
in the series ladder, whose output ``gate`` drives the 48 um series NMOS
between ``rfin`` and ``rfout``. The shunt chain carries the inverted pulse
through the shunt ladder to ``gate_shunt``, the gate of the 24 um shunt NMOS
from ``rfout`` to ``vss``. Both ladders take the same code ``rsel``, and three
plain inverters in the cell make its complements. The whole cell stands in
one p-tap ring.

While ``pulse_in`` is high the series switch conducts and the shunt is off,
so the carrier at ``rfin`` passes to ``rfout``. The code sets how fast the
two gates move. At code 0 every segment of both ladders is bypassed and the
gates switch in under 0.2 ns. At code 7 all seven units are in the path and
each gate takes 1.2 to 1.6 ns from 10 to 90 %, so the carrier envelope
becomes a trapezoid. The shunt ladder has half the bypass gates of the
series one and a unit of about 1.8 times the series unit, so that both gates
have the same time constant and the switches cross over together.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``pulse_in``
     - in
     - The pulse; high passes the carrier
   * - ``rsel[2:0]``
     - in
     - Gate resistor code, 0 bypasses every segment
   * - ``rfin``
     - in
     - Carrier in, DC at 0 V
   * - ``rfout``
     - out
     - Gated carrier out, DC at 0 V
   * - ``gate``, ``gate_shunt``
     - out
     - The series and shunt switch gates, for probing only
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

The switch gates are ports, so that benches probe them as ``xNAME.gate`` and
the extraction of a faulted copy of the block keeps their names. The outputs
of the two driver chains, the ladder inputs, carry no label. A metal short
across a ladder therefore merges an unlabelled net into a named one, and the
probe still finds its node.

Sizes
-----

All MOS devices have L = 0.13 um. The inverters are plain stages of the
``delay_cell`` primitive, with 0.75 um NMOS and 1.5 um PMOS fingers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Size (um)
   * - ``uwb_inverter_plain``
     - Input inverter and the three code inverters, 1 finger
     - 3.02 x 5.66
   * - ``uwb_gate_drive_series``
     - Three inverters of 4, 14 and 40 fingers
     - 35.59 x 5.66
   * - ``uwb_gate_drive_shunt``
     - Four inverters of 2, 6, 12 and 20 fingers
     - 28.16 x 5.66
   * - ``uwb_ladder_series``
     - Units of one ``rppd`` body of 0.5 x 1.3, bypass gates of 20 fingers
     - 45.86 x 5.66
   * - ``uwb_ladder_shunt``
     - Units of two bodies of 0.5 x 1.15, bypass gates of 10 fingers
     - 36.86 x 5.66
   * - ``uwb_rf_switch``
     - Series NMOS of 16 x 3 um and shunt NMOS of 8 x 3 um
     - 15.89 x 5.66

The series gate sees four inversions from ``pulse_in`` and the shunt gate
five. The segments of each ladder run 1, 2 and 4 units from the driver to the
switch.

The sizes come from the schematic-level bench of the document "Gate drive
sizing", in three steps. Each figure in the table was made by ``./run.sh`` in
``benches/gate_sizing/`` on 2026-12-23 (140 cases, run folder
``/tmp/runs/lead/gsfull``), with 10 fF of wire on each switch gate.

.. list-table::
   :header-rows: 1

   * - Step
     - Swept
     - Chosen
     - Result at ``gate``
   * - 1. Fast edge, code 0, ss 1.08 V 125 C
     - Driver sets of 16 to 64 fingers, starved and plain; bypass gates of 4
       to 32 fingers, equal and graded
     - Plain driver ending in 40 fingers, bypass gates of 20 fingers
     - 0.190 ns, the rise
   * - 2. Slow edge, code 7, ff 1.32 V at -40 C and 125 C
     - Unit of one body, 1.0 to 1.7 um
     - 1.3 um
     - 1.216 ns at -40 C and 1.221 ns at 125 C, the fall
   * - 3. Shunt match, code 7, five corners
     - Shunt unit of two bodies of 1.3 um (twice the series unit) and 1.15 um
     - 1.15 um
     - Shunt edges within 3.2 % of the series ones

Wider bypass gates cut the resistance but add their channel capacitance, so
past about 24 fingers the fast edge slows again. Graded bypass gates would
gain about 16 ps at the same width, but the ``ladder`` primitive draws three
equal gates.

Edges at schematic level
------------------------

The 10 to 90 % rise and 90 to 10 % fall at both switch gates, from the same
run of ``./run.sh``. The fast figure of the specification is the slower edge
at code 0 (limit 0.25 ns), and the slow figure is the faster edge at code 7
(limit 1.0 ns). The bench drives the gates of the bypass transmission gates
from ideal sources, and the table holds under that drive. A real driver on
``rsel`` slows the code 0 rise (section "Extracted cell").

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``gate`` rise / fall (ns)
     - ``gate_shunt`` rise / fall (ns)
   * - tt 1.20 V 27 C
     - 0
     - 0.132 / 0.101
     - 0.137 / 0.104
   * - ss 1.08 V -40 C
     - 0
     - 0.182 / 0.145
     - 0.188 / 0.151
   * - ss 1.08 V 125 C
     - 0
     - 0.190 / 0.154
     - 0.197 / 0.160
   * - ff 1.32 V -40 C
     - 0
     - 0.091 / 0.076
     - 0.093 / 0.079
   * - ff 1.32 V 125 C
     - 0
     - 0.101 / 0.093
     - 0.103 / 0.096
   * - tt 1.20 V 27 C
     - 7
     - 1.467 / 1.270
     - 1.482 / 1.303
   * - ss 1.08 V -40 C
     - 7
     - 1.543 / 1.331
     - 1.565 / 1.373
   * - ss 1.08 V 125 C
     - 7
     - 1.541 / 1.344
     - 1.559 / 1.381
   * - ff 1.32 V -40 C
     - 7
     - 1.402 / 1.216
     - 1.415 / 1.245
   * - ff 1.32 V 125 C
     - 7
     - 1.383 / 1.220
     - 1.393 / 1.245

The fast edge keeps 60 ps of margin at ss 125 C and the slow edge 0.216 ns at
ff -40 C. Each 10 fF more on the gates adds about 9 ps to the fast edge and
0.11 ns to the slow one.

The code law is not monotonic. At tt the gate fall is 0.903 ns at code 3 and
0.662 ns at code 4, because at code 3 the bypass gate of the 4-unit segment
is on and its channel capacitance sits behind three units. No order of the
segments removes the fold (document "Gate drive sizing", section "Trim law").

Extracted cell
--------------

The document "Gate drive characterisation" measures the extracted cell at
the five corners, with a 4 GHz sine of 0.4 V peak behind 50 ohm at ``rfin``
and 50 ohm at ``rfout`` as the only ideal parts besides the supplies and the
pulse. The netlist is the extraction of the sign-off run below, and every
figure here comes from ``benches/gate/run.sh`` on that netlist (2026-12-23,
run folder ``/tmp/runs/helper26/final``). The fast edge is the slower of the
two edges at ``gate`` at code 0, the slow edge the faster of the two at
code 7, the isolation the least over the eight codes with ``pulse_in`` low,
and the insertion loss is taken with ``pulse_in`` held high at code 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast edge (ns)
     - Slow edge (ns)
     - Isolation (dB), code
     - Insertion loss (dB)
   * - tt 1.20 V 27 C
     - 0.129
     - 1.428
     - 38.35, 6
     - 1.29
   * - ss 1.08 V -40 C
     - 0.185
     - 1.524
     - 37.52, 6
     - 1.57
   * - ss 1.08 V 125 C
     - 0.191
     - 1.537
     - 36.43, 6
     - 1.86
   * - ff 1.32 V -40 C
     - 0.087
     - 1.341
     - 39.46, 6
     - 1.05
   * - ff 1.32 V 125 C
     - 0.103
     - 1.345
     - 37.52, 7
     - 1.37
   * - Limit
     - 0.25 at most
     - 1.0 at least
     - 30 at least
     - 2 at most (stretch)

The least margins are 59 ps on the fast edge (ss 125 C), 0.341 ns on the slow
edge (ff -40 C), 6.4 dB on the isolation (ss 125 C) and 0.14 dB on the
insertion loss (ss 125 C). These are the cell's figures. The specification
judges rows 3 and 4 on the block (document "uwb_timing datasheet").

The bench holds ``rsel`` with ideal sources, and the edges above hold under
that drive. The PMOS of every bypass gate in both ladders has its gate on an
``rsel`` pin itself, so the edges of the switch gates couple straight onto
those pins. With a standard-cell driver on each ``rsel`` pin of the block
(a kit ``sg13g2_inv_1``) the pins move, and the code 0 rise at ``gate``
takes more than a tenth longer than with ideal sources (document
"uwb_timing datasheet", section "Switch gate edges").

Extraction leaves the fast edge where the schematic bench put it (0.190 ns)
and slows the edges at code 7 by 0.07 to 0.19 ns, because the inner nodes of
the series ladder carry 40.7 fF of wiring. The isolation falls as the code
rises, since the off series gate is held through more resistance and follows
the carrier. Codes 6 and 7 lie within 0.02 dB of each other. At ff 125 C the
poorest of codes 0 to 3 is code 0, where the carrier itself turns the series
switch partly on in its negative half-cycles.

Two checks compare the figures with other means at tt. The AC run at the
same off point gives 38.32 dB at the worst code, 0.03 dB from the DFT (the
check allows 1 dB). The ladder measures 5.63 kohm at code 7 and the gate net
takes 104.1 fF of charge per volt, so 2.2 RC gives 1.288 ns, a factor of 1.11
from the measured slow edge of 1.428 ns (the check allows 1.5).
``benches/agree.py`` makes both checks, and the bench fails when either is
exceeded. They passed in a run of the bench at tt alone
(``RUN_DIR=/tmp/runs/lead/gatett CORNERS=tt benches/gate/run.sh``,
2026-12-23), whose figures equal those above.

The ``small_shunt`` fault cuts the shunt to one minimum finger of 0.15 um.
On its extracted cell the least isolation over the codes is 29.40, 29.42,
29.56, 29.25 and 29.12 dB at tt, ss -40 C, ss 125 C, ff -40 C and ff 125 C
(``LABEL=small_shunt PARTS=iso benches/gate/run.sh``, 2026-12-23). Row 4
catches the fault at every corner, by 0.4 to 0.9 dB only. In the faulty
cell the Via2 of the shunt gate's stack comes closer to the smaller switch's
own Via2 than the rule allows (V2.b), because the floorplan places the stack
from the switch's gate pin. LVS and extraction of that copy passed.

Layout
------

The cell is 102.50 x 12.46 um (1277.2 um\ :sup:`2`, ``build/footprint``),
placed by ``blocks/uwb_gate/floorplan.tcl`` in two rows inside one p-tap
ring. The first row holds the series path: the input inverter, the series
driver abutted on its output, the series ladder abutted on the driver, a
gap of 1 um and the switch. The switch cell is raised to the row's height
(``height 5.66``) so that it stands in the row, and the series gate net is a
short Metal2 strap from the ladder to the switch. The mirrored second row
holds the shunt driver over the input inverter, the shunt ladder and the
three code inverters. Gaps of 0.8 um keep the code inverters apart, because
abutted inverters join out to in, and the floorplan carries the rails across
each gap. Each code bit and its complement run on a Metal4 track with Metal3
drops to its inverter and to the gate bars of both ladders. The shunt gate
runs on Metal4 to the switch. A Metal1 strap joins the vdd rails of the two
rows.

Sign-off
--------

``uwb_gate`` has its own ``[[cell]]`` entry in ``signoff/uwb_timing.toml``,
with the schematic ``blocks/uwb_gate/uwb_gate.sch`` drawn apart from the
floorplan, and its cells stand in ``[library]``. The run::

    signoff run signoff/uwb_timing.toml --only drc,lvs,pex,rebuilt

passed on 2026-12-23 for every cell. LVS matched 71 devices and 25 nets in
``uwb_gate``, and extraction gave 237.7 fF of wiring. ``make check-rings``
found all 501 devices of the cell inside its ring.

What was not measured
---------------------

- The extraction holds one set of wiring capacitance and no wire resistance,
  so the ``cap`` corners of the specification were not applied.
- No mismatch and no cross corners ran. The drive ahead of ``pulse_in`` was
  an ideal pulse. The hand estimate ran at tt only.
