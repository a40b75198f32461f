Sixteen-column array
====================

The array places sixteen Tyrlux channels side by side under one bias core and one
run-down reference. Each column keeps its own photodiode, taps, common-mode hold,
integrator, comparator with its own trim pins, and its own run-down cell. All columns
see the same clock, boundary edges, start and power-down, so they convert in lockstep
and return sixteen pairs of codes at the same done.

The shared part hands each column currents, never a gate line that the column's large
devices hang on. Each column rebuilds its bias lines, vref and vocm locally from those
currents, with the devices and loads that the single channel has. The single channel's
cells are used unchanged, so the single channel and all of its bench figures stay as
they were.

Shared and per-column parts
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Shared
     - Per column
   * - Bias
     - ``tyrlux_bias`` (beta-multiplier core, start-up, power-down, vref follower,
       vocm buffer) and ``tyrlux_bias_distribution``
     - ``tyrlux_column_reference``: local diode, OTA, CMFB and hold mirrors, vref
       follower, vocm buffer
   * - Run-down
     - ``tyrlux_rundown_distribution``: iref input and the copies' gate line
     - a 1 uA copy in ``tyrlux_column_reference``, and ``tyrlux_rundown`` as in the
       single channel
   * - Front end
     - none
     - photodiode, taps, common-mode hold, OTA, CMFB, feedback network, comparator
   * - Logic
     - wake counter and ready, start acceptance
     - a sequencer and an 8-bit counter for each column, with its own controls and codes

``netlist/tyrlux_array16.spice`` holds one column (``tyrlux_column``), the array
(``tyrlux_array16``) and the same shared parts with two columns (``tyrlux_array2``),
which the two-column conversion uses. Both arrays have these pins, with N from 0 to 15
(0 and 1 in ``tyrlux_array2``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - iref
     - analog in
     - 1.0 uA reference current into the pin, for all columns
   * - boundary, clk, pwr_dn
     - in
     - shared by all columns
   * - pd_N
     - analog
     - photodiode cathode of column N
   * - az_N, win_N, eq_N, diff_N, rd_en_N, rd_diff_N, cmfb_en_N, cmp_en_N
     - in
     - column N's controls from the logic
   * - cmp_N
     - out
     - column N's comparator decision
   * - trim_p4_N to trim_p0_N, trim_n4_N to trim_n0_N
     - in
     - column N's comparator trim
   * - vdda, vssa
     - supply
     -

The netlist adds wire loads for a 100 um column pitch at 0.1 fF/um. Lines that run
the array's width (copy_gate, vg, vocm_ref, clk, boundary, pwr_dn) carry 160 fF, and
each column's bias current line carries 10 to 80 fF by its distance from the middle.

Run-down reference
------------------

The iref pin feeds an NMOS diode of a long 1/8 unit, cascoded as in the run-down cell
but with a 300 mV shift resistor. Eight separate units mirror it into a PMOS diode of
eight lvt 1/4 units. That diode's gate line, copy_gate, runs across the array and
carries only sixteen more 1/4 gates, one in each column's reference cell, so its 8 uA
settle it within 0.3 us of release, inside the columns' own start-up window. Each copy
feeds 1 uA into its column's run-down cell, whose start-up window and local reference
then wake as in the single channel.

The copies sit in the columns because the column's iref node is slow to settle at
ss_cold, and any wire on it lengthens the wake-up tail. With the copies in the shared
cell and up to 80 fF of wire on each iref line, the worst column read 2.04 % at ready
at ss_cold. With short iref wires it reads 1.92 %, against 1.99 % for the single
channel driven by its bench source.

The input side stays biased in power-down. The bench current flows to vssa through
the diode rather than through a shunt, and only a switch in the mirror opens, so the
long input units cost no wake-up time and the pin stays within the rails. A small
input (one 1/1 unit against eight copies of it) woke faster but moved all sixteen
columns together by up to 18 % over three mismatch samples.

Bias, vref and vocm
-------------------

The core's three current outputs (20 uA) are summed into a PMOS diode of sixteen lvt
2/4 units in ``tyrlux_bias_distribution``, which sources 2.5 uA to each column. In the
column the current enters a local diode of two of the core's 10/1 units, and the OTA,
CMFB and hold mirrors copy it with the core's own sizes and trims. Each bias line
therefore carries one column's 1.6 pF of gates, as in the single channel. An hvt
header cuts the lvt copies' supply in power-down, because they leak about 0.8 nA each at
ff_hot with their gates at vdda, and the diode's line is held low so that the core's
outputs see no drain voltage.

A single vref follower cannot serve sixteen columns. In auto-zero their summing nodes
put about 130 pF on vref, and with the core's 2.5 uA sink vref was still 61 mV from its
final value at ready at tt. Each column therefore has a follower of the core's size
(2/1, 2.5 uA sink, 5 pF decoupling), which drives only its own drain tap, feedback
network and run-down dumps, as the single channel's does. The followers share one gate
line, vg, set by an NMOS diode of the follower's size and current stacked on the core's
vref, so each column's vref lands within 4 mV of the core's at every corner. A matched
sink takes the diode's 2.5 uA back out of the core's vref, so the core's follower keeps
its own current. The followers and the diode are lvt. With regular-Vt devices vg sat
only 0.15 V under the copies' supply at ss_cold, the diode's PMOS source left
saturation, and the columns' vref fell 13 mV under the core's. A column's own run-down stop steps its vref by a few tenths of a millivolt,
as in the single channel, and the other columns' stops reach it only through vg.

Each column has its own vocm buffer with the core's sizes and a 1 pF capacitor, driven
by the core's vocm, which now carries only sixteen gates. A column's CMFB and
auto-zero kicks stay in that column, as in the single channel.

In power-down the shared parts draw 0.42 nA at ff_hot (0.22 nA at tt), and the
sixteen columns' reference and run-down cells 14 nA.

Control
-------

``tyrlux_control`` takes a parameter ``COLUMNS``. One wake counter raises ready 180
cycles after power-down release, and one start edge detector accepts a start. Each
column then has its own sequencer and counter, built from one generate loop, and
drives its own control lines, so a fault in one column's enable buffer cannot stop
another column's frame. The codes, overflow, rd_en and cmp_en are per column. busy
and done are common, and every column's sequence has the same fixed 930 cycles. For
the two-column conversion ``rtl/tyrlux_control_cosim2.sv`` wraps the logic with
``COLUMNS = 2`` and ``netlist/tyrlux_logic_sim2.spice`` connects it through d_cosim.

Verification
------------

No conversion of sixteen columns on transistors runs anywhere, in CI or as a make
target. A whole single-channel conversion takes 8 to 10 CPU-minutes, so sixteen
columns would take hours. Instead:

* CI runs two short benches of the shared parts under all sixteen columns' loads.
* A two-column conversion on transistors with the logic is the make target
  ``make array2`` (not in CI), and its result is recorded below.
* The sixteen-column sweep over lifetime and intensity comes from the real-number
  model of sixteen columns, with each column's run-down current drawn from the spread
  that ``array_reference`` measures.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - CPU a run
   * - ``array_reference``
     - The shared parts with sixteen columns' reference cells, run-down cells and the
       capacitors of their feedback networks in auto-zero, from power-down release.
       All run-downs are on from the start and stop one after another over a 2.56 us
       slot. Run at three corners and with three mismatch samples at tt.
     - about 50 s
   * - ``array_power``
     - The shared parts under sixteen columns' reference cells, with one whole column
       through wake-up, a run-down state and a total frame. The array's power is the
       shared parts' plus sixteen times the column's.
     - about 60 s
   * - ``array2``
     - ``make array2``: release, ready and one conversion of ``tyrlux_array2`` with the
       logic, column 0 at 2 ns and column 1 at 4 ns, 20 fC each
     - 15 min

The two CI benches take about 8 CPU-minutes together over the three corners and the
samples. A power run with all sixteen columns whole would take about sixteen times the
one column, some 15 CPU-minutes a corner, which is why ``array_power`` runs one column
whole.

Results
-------

Figures are from schematic simulations, the comparator extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Worst column's run-down current at ready against final (%)
     - 0.06
     - 1.92
     - 0.37
     - 2
   * - Worst column's OTA bias at ready against final (%)
     - 0.0006
     - 0.0017
     - 0.0003
     - 2
   * - Worst column's vocm at ready against final (mV)
     - 0.70
     - 2.7
     - 0.37
     - 10
   * - Worst column's vref at ready against final (mV)
     - 1.2
     - 4.3
     - 0.64
     - 10
   * - Last column's vref while the fifteen others stop (mV)
     - 0.0002
     - 0.0002
     - 0.0003
     - 0.04
   * - Shared parts' power-down current (nA)
     - 0.22
     - 0.18
     - 0.42
     -
   * - Array's active power over a conversion (uW)
     - 6580
     - 4080
     - 8860
     -

Over three mismatch samples at tt the total-frame run-down current spreads by 5.9 to
8.3 % (largest minus smallest of sixteen columns, over their mean), a standard
deviation of 1.4 to 2.2 % between columns, and the columns' mean lies between 202.3
and 206.2 nA (203.0 nA without mismatch). Both the column's copy and its own run-down
cell add to the spread, the latter with a reference that is one mismatch draw of a
1/20 unit, as in the single channel. Each column is calibrated on its own, so the
spread leaves the lifetimes alone and costs only code range.

The two-column conversion (``make array2``, tt) returned these codes, with both
columns' uncalibrated centroid errors within 5 ps of each other and close to the single
channel's 0.70 ns at 3 ns. It drew 850 uW from start to done, both columns and the
shared parts together.

.. list-table::
   :header-rows: 1

   * - Column
     - Lifetime (ns)
     - code_total
     - code_diff
     - Centroid error (ns)
   * - 0
     - 2
     - 198
     - 163
     - 0.637
   * - 1
     - 4
     - 199
     - 131
     - 0.642

The vref limit follows from the equalize charge. A change of the drain level by dV
during a frame changes the photodiode's charge by Cpd dV a period, so 0.04 mV moves at
most 0.01 fC a period even if all of it reached one summing node, a third of the
0.03 fC that a period may carry.

Review findings
---------------

.. list-table::
   :header-rows: 1

   * - Finding
     - How it is met
   * - A1, shared gate lines too slow for ready
     - Currents are distributed instead. The run-down copies' gate line carries
       sixteen small gates driven by 8 uA, each column keeps the single channel's
       run-down cell with its local diode, and the bias reaches each column as 2.5 uA
       into a local diode with the core's mirrors. Run-down within 2 % and bias within
       2 % at ready at every corner (``array_reference``).
   * - A2, one vocm buffer for sixteen columns, vref
     - A vocm buffer in each column with the single channel's load, driven by the
       core's vocm. Each column also has its own vref follower on a shared gate line,
       because the core's follower left vref 61 mV off at ready under sixteen
       columns. vocm and vref within 10 mV at ready, and the other columns' run-down
       stops move a column's vref by under 0.04 mV (``array_reference``).
   * - A3, no array conversion in CI
     - As planned and stated under Verification: short benches of the shared parts
       with all sixteen columns' loads in CI, a two-column transistor conversion as
       ``make array2``, and the model of sixteen columns for the sweep.
