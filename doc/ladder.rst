Ladder
======

The ``ladder`` primitive is a trimmable resistor between a gate driver and an
RF switch gate. Three ``rppd`` segments of 1, 2 and 4 units stand in series
from a to y, and a transmission gate bypasses each of them. Bit bi high puts
segment i in the path, so code 0 bypasses every segment and code 7 leaves all
seven units in. The NMOS of bypass gate i has its gate on bib and the PMOS on
bi, so you must drive bib as the complement of bi. The resistor bulk is vss.

A ladder is as high as the delay cell (5.660 um), with the same vss and vdd
rails, so you can abut it with ``uwb_inverter``, ``uwb_delay_cell`` and the
mux leaves in one floorplan row. A driver abutted on its west joins its out pin
to a.

Ports
-----

The ports are in this order.

====== =========== ===================================================
port   direction   use
====== =========== ===================================================
a      input       from the gate driver
y      output      to the switch gate
b0     input       bit 0 high puts the one-unit segment in the path
b1     input       the same for the two-unit segment
b2     input       the same for the four-unit segment
b0b    input       complement of b0
b1b    input       complement of b1
b2b    input       complement of b2
vdd    supply      1.2 V nominal, PMOS bodies
vss    supply      ground, NMOS bodies and resistor bulk
====== =========== ===================================================

Dict
----

=============== ===========================================================
key             meaning
=============== ===========================================================
``ring``        ``none``, or a ptap ring contacted on its south side, as for
                the delay cell
``rows``        1, since the ladder is drawn in one row
``dummies``     0 to 4 dummy fingers at each end of every bypass row, gate
                and outer diffusion on the row's rail
``unit``        ``{device rppd w W l L bodies B}``, one unit being B bodies
                of W by L in series
``bypass_n``    ``{device sg13_lv_nmos w W l L fingers F}`` for the NMOS of
                each bypass gate, ``w`` per finger
``bypass_p``    the same for the PMOS, with ``sg13_lv_pmos``
=============== ===========================================================

A body is at least 0.5 um wide and 0.5 um long. It stands upright in the row,
so it can be at most 3.295 um long, and you reach a longer unit by folding it
into more bodies (``bodies`` 1 to 8). The bypass gates are at least 0.15 um
wide, with ``l`` of 0.13 um or more and 1 to 32 fingers. The NMOS and PMOS
need the same ``l`` and ``fingers``, because their source and drain columns
run through both rows.

The rows must fit the cell height. ``bypass_n.w`` is at most 1.25 um, so that
the NMOS row stays NW.d clear of the n-well at 2.33 um, and ``bypass_p.w`` at
most 2.0 um. With dummies the two widths add up to 2.37 um at most (a 1.37 um
PMOS over a 1.0 um NMOS), and without dummies to 2.73 um, because the gate
bars then need not clear the dummies' end caps. A row narrower than 0.3 um
counts as 0.3 um. The build stops with a message that names the dict
file and the key on any of these, on an unknown or missing key, and on a
wrong device in any group.

Layout
------

The bypass gates and the segments alternate from west to east: gate 0,
segment 0, gate 1, segment 1, gate 2, segment 2. Each bypass gate has its NMOS
row over the vss rail and its PMOS row in its own n-well and n-tap under the
vdd rail. Its source and drain columns run in Metal1 through both rows, and a
poly bar over each row's fingers leads to a gate contact east of the rows.
The segments stand in fields without n-well, 1 um from the rows and 0.6 um
from the east edge, so that their pSD keeps 0.4 um or more from any n-well.

The nodes a and node2 run on a Metal2 track at 0.88 um, over the low pads of
the resistor fields, and node1 and y on a track at 4.735 um, over the top
pads. Segment 1 hangs from the top of its field, so that each segment's first
pad lies on its node's track. A Metal2 riser joins each segment's last pad to
the next node's track. ``scripts/extblock.py`` adds the EXTBlock over every
body after Magic writes the GDS.

Every port is labelled on metal drawn in the cell. The table gives the pins of
``uwb_ladder_series``, measured from the cell's lower left corner.
``uwb_ladder_shunt`` has the same heights, its gate bars start at 6.705,
16.525 and 28.145 um, and its y pin at 23.065 um.

====== ======= ======================== =======================================
port   layer   x (um)                   y (um)
====== ======= ======================== =======================================
a      Metal2  west edge to 0.5         2.18 to 2.48, the delay cell's in and out
y      Metal2  30.565 to the east edge  4.635 to 4.835, under the vdd rail
b0b    Metal2  11.805 to 12.525         1.93 to 2.13, between the rows
b0     Metal2  11.805 to 12.525         2.41 to 2.61, between the rows
b1b    Metal2  25.825 to 26.545         1.93 to 2.13
b1     Metal2  25.825 to 26.545         2.41 to 2.61
b2b    Metal2  40.745 to 41.465         1.93 to 2.13
b2     Metal2  40.745 to 41.465         2.41 to 2.61
vdd    Metal1  whole width              5.10 to 5.44, the rail
vss    Metal1  whole width              0 to 0.34, the rail
====== ======= ======================== =======================================

The gate bars move with ``bypass_n.w``. Each gate pin is its own Metal2 bar of
0.72 by 0.2 um with a Via1 at its east end, and no Metal3 is used in the cell,
so you strap the six gate pins from above with a Via2 on the bar. Of the
signal pins, only a and y reach the edges.

Cells
-----

The footprints come from ``build/footprint/`` after ``make``.

===================== ============== ============== ============== ======= ===============
cell                  unit           NMOS           PMOS           width   area
===================== ============== ============== ============== ======= ===============
``uwb_ladder_series`` 0.5 x 1.3 x 1  0.75/0.13 x 20 1.5/0.13 x 20  45.860  259.57 um\ :sup:`2`
``uwb_ladder_shunt``  0.5 x 1.15 x 2 0.75/0.13 x 10 1.5/0.13 x 10  36.860  208.63 um\ :sup:`2`
===================== ============== ============== ============== ======= ===============

The unit is w by l in um times bodies, the gates w/l in um times fingers, and
both cells are 5.660 um high with one dummy at each row end and no ring. The
shunt ladder has half the bypass gates of the series one for the shunt
switch's half width, and a unit of about 1.8 times the series unit, which
matches the edges of the two switch gates at code 7. The document "Gate drive
sizing" gives the steps that chose these sizes. Neither cell has a ring of its own, because both stand inside the one
p-tap group ring of the gate-drive cell ``uwb_gate``.

Sign-off
--------

Both cells stand in ``[library]`` of ``signoff/uwb_timing.toml``. The run on
2026-12-23 with the chosen sizes, after ``make`` and ``make views``, was::

    signoff run signoff/uwb_timing.toml --only drc,lvs,pex,rebuilt

It passed for both cells, along with the rest of the library and the cell
``uwb_gate``, in which the shunt ladder stands in a mirrored row. DRC found
no violation. LVS matched 25 devices and 12 nets in each cell, after netgen
merged the bodies of each segment (7 bodies of 0.5 by 1.3 um in
``uwb_ladder_series``, 14 of 0.5 by 1.15 um in ``uwb_ladder_shunt``).
Extraction gave 62.25 fF and 40.92 fF of wiring, and the committed views
equal a fresh build.

Two more runs of the same day, with the first sizes of the cells (units of
2.4 um, 8 and 4 bypass fingers), check what the library cells do not show. Their
configurations sit in ``build/test_ladder/``, include
``signoff/uwb_timing.limits.toml``, and list the cells under ``[library]``
with ``layout = "build/test_ladder/gds/{cell}.gds"`` and
``schematic = "build/test_ladder/views/{cell}.spice"``.

- The dict cases ``ladder_cell``, ``ladder_longest_body``, ``ladder_widest``
  (32 fingers), ``ladder_most_bodies`` (56 bodies), ``ladder_narrow`` (no
  dummies), ``ladder_odd`` (two dummies), ``ladder_tall_p`` and
  ``ladder_ringed`` of ``tests/cases/dicts/``, drawn with
  ``tupra::build::layout CASE build/test_ladder`` in Magic and given their
  EXTBlock, passed ``--only drc,lvs``. ``rules/guard_ring.py`` passed the
  ringed one.
- ``tests/cases/ladder/abut.tcl``, run in Magic after ``make``, abuts
  ``uwb_inverter``, ``uwb_ladder_series``, ``uwb_mux_leaf``,
  ``uwb_delay_cell``, ``uwb_ladder_shunt`` and ``uwb_inverter`` in one flat
  row. That row, given its EXTBlock, passed ``--only drc``.

What was not run
----------------

- The ladders alone were not simulated. The document "Gate drive sizing"
  gives the ladder resistance and the edges at the switch gates at schematic
  level, with the drivers and the switch in place.
- The antenna rules, which ``signoff`` does not run.
- A ladder row mirrored under another stands only in ``uwb_gate``, where it
  passes DRC and LVS. It was not drawn apart.
