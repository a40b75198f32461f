Sixteen-column array
====================

The array places sixteen Tyrlux channels side by side under one bias cell and one
run-down reference. Each column keeps its own photodiode, taps, common-mode hold,
integrator, comparator with its own trim pins, and its own run-down output units.
All columns see the same clock, boundary edges, start and power-down, so they
convert in lockstep and return sixteen pairs of codes at the same done.

Shared and per-column parts
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Shared
     - Per column
   * - Bias
     - Beta-multiplier core, start-up, power-down, vref follower, vocm buffer
     - NMOS output mirrors for the OTA, CMFB and hold bias currents, on the core's
       gate line
   * - Run-down
     - iref input, its cascoded NMOS diode and the PMOS reference derived from it
       (gate lines vbn, vbnc, vbp, vbpc), power-down shunt of iref
     - Five PMOS and five NMOS 40 nA units with their cascodes, steering switches and
       enable gates
   * - Front end
     - none
     - Photodiode, taps, common-mode hold, OTA, CMFB, feedback network, comparator
   * - Logic
     - Wake counter and ready, start acceptance
     - A sequencer and an 8-bit counter for each column, with its own rd_en, cmp_en and
       codes

The single channel is built from the same cells: the present bias and run-down cells
are split along the line in the table into a shared part and a per-column part, with
the devices unchanged, and the single channel instantiates one of each. Its figures
must not move.

Loads on the shared parts
-------------------------

* The run-down gate lines carry the gates of 16 x 5 PMOS and 16 x 5 NMOS units
  (L = 20 um, W = 1 um, with 2 um cascodes), about 16 times the single channel's
  gate capacitance. The reference must still settle within 2 % before ready.
* vref takes the drain and auto-zero switches of 16 taps and feedback networks, and
  the dump current of every run-down unit that is steered off. Between run-downs
  the units are off and dump up to 16 x 200 nA sourced and 16 x 200 nA sunk into
  vref, which nearly cancel. When one column's count stops before another's, its
  units move from the summing nodes to vref, so vref sees a step of up to 3.2 uA of
  imbalance over the slot.
* vocm is loaded by 16 CMFB switched-capacitor networks and 16 feedback networks.
* Each column's bias mirror copies the core's NMOS gate line. A column's bias current
  then carries that column's own mirror mismatch.

The column-to-column run-down spread matters for a user who compares lifetimes
across columns without calibrating each column. We calibrate each column at 1 and
5 ns, as the single channel is, so the spread of the run-down current between
columns cancels in each column's ratio. The ratio of 0.6 is set inside each column's
own units.

Control
-------

``tyrlux_control`` takes a parameter ``COLUMNS``. One wake counter raises ready 180
cycles after power-down release, and one start edge detector accepts a start. Each
column then has its own sequencer and counter, built from one generate loop, and
drives its own control lines, so a fault in one column's enable buffer cannot stop
another column's frame. The codes, overflow, rd_en and cmp_en are per column. busy
and done are common, and every column's sequence has the same fixed 930 cycles.

Benches
-------

* ``array_reference``: the shared bias and run-down reference loaded by sixteen
  columns' run-down units and bias mirrors, with fixed-seed mismatch. It prints the
  column-to-column spread of the total-frame run-down current, the droop of vref
  and of the run-down gate lines when all sixteen columns switch their units at
  once, and the reference's settling after power-down release.
* ``array_power``: all sixteen columns on transistors with the shared parts, held in
  a frame state by the logic's levels, with the clock running into every column's
  CMFB and comparator enables for a short transient. It prints the array's supply
  power.
* A two-column conversion on transistors, both columns sharing bias and reference,
  each with a different lifetime, is a make target (``make array2``) and its result
  is recorded with its run.
* The sixteen-column sweep over lifetime and intensity comes from the real-number
  model of sixteen columns, with each column's run-down current drawn from the
  spread that ``array_reference`` measures.
