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
