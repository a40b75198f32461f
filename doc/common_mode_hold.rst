Summing-node common-mode hold
=============================

The photocurrent leaves one summing node at a time, so half of it is a common-mode
current into the pair sum_e and sum_l. The differential loop of the integrator does not
see it, and in the first channel nothing held the summing-node common mode during a
window. The photodiode, tied to one summing node through a tap switch, followed the
common mode down during the pulse and supplied part of the light from its own 0.25 pF.
That charge never passed a tap. The drain switch and the weak equalize switches then
pumped the common mode back up each period through the photodiode (drain to vref, then
equalize to both nodes), and left the photodiode a few millivolts away from the nodes at
the start of the next window. In a typical run 88 % of the light reached the taps (80 %
at ss_cold), and the uncalibrated centroid moved by 1.8 ns between those two corners.

We fix this with two changes. A new leaf cell holds the summing-node common mode during
both frames and their run-down slots, and between windows the photodiode is parked on
the summing nodes instead of on vref.

Common-mode hold cell
---------------------

``tyrlux_cmhold`` (ports sum_e, sum_l, az, ibias, pwr_dn, vdda, vssa) is a capacitively
coupled, auto-zeroed common-source amplifier.

.. code-block:: text

           sum_e ----+-------||------+            +------||------ sum_e
                     |      Cs       |            |      Cp
                     |               s ---[ M1, load ]--- y
                     |      Cs       |   az: s to y       |      Cp
           sum_l ----+-------||------+            +------||------ sum_l

Two matched capacitors Cs (0.2 pF) join sum_e and sum_l to the sense node s. The
difference of the two nodes cancels at s, so s moves only with their common mode. s is
the gate of an NMOS common-source stage M1 whose load is a PMOS mirror of a 5 uA
reference from the bias cell (a new output, ibias_hold), scaled by 12 to 60 uA. Two
matched capacitors Cp (1.0 pF) join the drain y back to sum_e and sum_l. When the light
pulls the common mode down, s falls, y rises and pushes equal charge into both nodes.
No DC path joins the cell to the summing nodes, so there is no standing current whose
mismatch could become constant charge, and no conductance between sum_e and sum_l
through which the auto-zero residual could leak.

While az is high a switch joins s to y, so the stage biases itself at exactly its load
current while the summing nodes sit at vref through the auto-zero switches of the
feedback network. The logic holds az from power-down release until the first frame, so
the cell is settled at ready. The switch is driven through two gates only, so it opens
before the summing-node switches of the feedback network, which sit behind a longer
chain. It is 2/0.15, strong enough to damp the self-biased stage within the 80 ns of
auto-zero at ss_cold, with a half-size dummy on s.

y must rise by the light's whole charge over 2 Cp in a frame, 0.4 V at 20 fC a pulse and
0.5 V at the overflow count (about 1 pC), from the gate voltage of M1 near 0.7 V. The
PMOS load keeps its saturation up to about 1.3 V at 1.62 V. At the next auto-zero y
returns to s and the same charge is drawn back from vref through the auto-zero switches.

In power-down the load is off and s and y are pulled to vssa.

Photodiode between windows
--------------------------

The auto-zero of the hold cell leaves the held level a few tenths of a millivolt away
from vref (the switch's own charge on s), and vref itself moves by several millivolts
when the hold capacitors return their charge at the start of auto-zero. A photodiode
returned to vref between windows would then carry that difference into the early tap
every period. So within a frame the photodiode now sits on both summing nodes through
the equalize switches for the whole 10 ns between windows, and it stays at the held
level. The logic drives eq for the whole drain cycle, and the drain switch to vref acts
only outside frames (auto-zero, run-down slots and idle). Light that arrives between
windows goes to both summing nodes as common mode, which the hold cell absorbs.

The equalize switches now only keep the photodiode at the held level, so they are long
(L = 2.5, over 25 kohm each) to keep the leak of any summing-node difference over the
10 ns small. Their channel charge is large, so both ends of the pair have dummies: one
whole-switch dummy on the photodiode and a half-switch dummy on each summing node. The
summing-node dummies matter because a common-mode kick from the pair is corrected by the
hold cell while the photodiode already sits on one tap, and the photodiode's share of
that correction would land in one tap only.

Integrator loop
---------------

The hold cell adds Cs and Cp (1.2 pF) to each summing node, which lowers the feedback
factor of the differential loop. The OTA tail is twice as wide (W = 256 um). The unity-gain
frequency of the differential loop in the ``loop`` bench went from 39 MHz to 19 MHz with
the hold capacitors and back to 23 MHz with the wider tail, at the bench's bias. The hold
cell and the wider tail add about 70 uA and 18 uA at tt.

Expected effect
---------------

With a common-mode loop of time constant tau, the common mode dips by about the pulse
current times tau over the node capacitance and recovers within the window. The charge
that the photodiode carries between taps then adds up over the 40 boundaries to about
Cpd/Ctotal times tau of centroid shift, the same at every lifetime and intensity, so
calibration removes it. An ideal common-mode servo at vref with a 0.3 ns time constant,
tried on a copy of the front end, gave 99.5 % of the light in the taps and moved the
front-end centroid from +1.41 ns to +0.60 ns at tt and from +3.17 ns to +0.57 ns at
ss_cold. The same servo at 25 ns was worse than none, because it restores the common
mode while the photodiode sits on the late tap. The loop must therefore settle well
within the 40 ns window.

Measured
--------

These figures come from the schematic netlists in the CI run of a clean clone of the
revision that built the change (``signoff run signoff/tyrlux.toml``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Share of the window light in the taps (``frontend``)
     - 99.92 %
     - 99.83 %
     - 99.85 %
   * - Front-end centroid error, 3 ns, 20 fC (``frontend``)
     - +0.64 ns
     - +0.52 ns
     - +0.60 ns
   * - Front-end centroid at 10 fC against 20 fC (``frontend``)
     - 9 ps
     - 19 ps
     - 7 ps
   * - Uncalibrated centroid of a whole conversion (``channel``)
     - +0.64 ns
     - +0.58 ns
     - +0.68 ns
   * - Phase margin of the hold loop (``holdloop``)
     - 104 deg
     - 103 deg
     - 103 deg

Calibrated with conversions at 1 and 5 ns and 20 fC, the conversions at 3 ns read 25 ps
off at 20 fC and 17 ps off at 10 fC (``lifetime``, tt), against 656 ps at 10 fC in the
first channel.

Checks
------

* The share of the light that reaches the taps, at least 99 % at every corner (front-end
  bench).
* Phase margin of the common-mode loop with the photodiode capacitance, at least 60
  degrees at every corner.
* Settling of the cell at ready (y against s, and the summing-node common mode).
* Constant charge a period with no light.
