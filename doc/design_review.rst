Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults they could show.
A second reading of the plan added R8. The table keeps each fault, how bad it was,
what changed, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Closing both taps during equalize joined the summing nodes through a few kohm.
       A 0.1 mV difference then leaked 0.12 to 0.2 fC a period, a CMFB kick at the
       45 ns edge stayed in the integrator, and finite OTA gain became a 3 % leak.
     - blocker
     - A separate pair of weak equalize switches, auto-zero capacitors of 3 pF that
       hold the summing-node difference near 50 uV, and no clocked element on the
       integrator outputs during a frame.
     - Rows ``dark_charge_total_frame`` and ``dark_charge_difference_frame`` (bench
       ``dark``, every corner, real residual and 0.1 mV forced, at most 0.03 fC a
       period), ``channel_centroid`` at every corner, and the sequence test's check
       that no enable is high during a window. The dark rows are not met yet: the
       total frame holds 0.015 fC with the real residual but 0.057 fC with 0.1 mV
       forced, and the difference frame reaches 0.12 to 0.18 fC.
   * - R2
     - A frame started from the OTA offset held in unity feedback. A 5 mV offset put
       6 fC into both codes.
     - major
     - The output plates of Cf sit at vocm during auto-zero, so each frame starts from
       zero differential output while the auto-zero capacitors hold the offset.
     - Row ``dark_codes`` (bench ``darkconversion``, a dark conversion with two
       fixed-seed mismatch samples, both codes within 0.5 LSB of the counting
       latency). It runs at tt only; ss_cold and ff_hot are not run yet, to keep CI
       near its time aim.
   * - R3
     - The second frame began a data-dependent time after start, so light fell into
       drain and equalize on a fixed bench schedule.
     - blocker
     - Each run-down is a slot of exactly 256 cycles. Frames start 9 and 473 cycles
       after the accepted start, and a conversion takes 930 cycles.
     - The Icarus sequence test in ``make check`` (excitation at cycles 9 and 473 and
       930 cycles a conversion for codes 1, 61 to 201 and at overflow), and
       ``channel`` at every corner.
   * - R4
     - A start taken whenever ready was high restarted auto-zero one cycle late, and a
       start during run-down aborted the count.
     - major
     - Only a rising edge of start while ready and idle is taken, others are dropped,
       and busy shows a conversion running.
     - The Icarus sequence test (starts 1, 2 and 3 cycles wide, starts during
       auto-zero, each frame and each slot, and start held across the rise of ready
       or given before it). ``channel`` starts from power-down.
   * - R5
     - The clock kept toggling clocked nodes on vdda in power-down, 6 to 12 uA against
       200 nA, and an opened iref path would have forward-biased a junction.
     - major
     - Every clock and control input meets pwr_dn in its first vdda gate, the
       comparator and CMFB have enables, and iref is shunted to vssa in power-down.
     - Row ``powerdown_current`` (bench ``powerdown`` at ff_hot, 1000 cycles with the
       clock running and 1 uA applied) and row ``iref_within_rails``.
   * - R6
     - The quantization line of the lifetime budget did not close at 10 fC.
     - major
     - Quantization is budgeted at 170 ps and the other sources share 130 ps. The
       150 ps stretch needs a finer run-down than two 8-bit codes.
     - Not covered yet. The real-number model is not built, so its sweep over the
       run-down scale and 9.5 to 10.5 fC stands on the pending list.
   * - R7
     - Ready rose when the bias was only budgeted to reach 2 %, with no time for the
       CMFB to settle.
     - minor
     - Ready at 180 cycles (1.8 us), bias within 2 % by 1.3 us, common mode within
       10 mV by 1.6 us.
     - Rows ``wakeup_ready``, ``wakeup_bias`` and ``wakeup_common_mode`` (bench
       ``wakeup``, every corner, from power-down).
   * - R8
     - Equalize switches of 25 kohm left 18 % of the photodiode step unsettled after
       5 ns, about 90 fC a frame into the early tap, and a 10 mV common-mode step at
       the end of auto-zero returned 5 to 12 fC through the photodiode, part of it
       independent of the light.
     - major
     - Stronger equalize switches (L = 0.3, about 6 kohm at tt), and a 10 fC
       conversion on transistors beside the 20 fC ones.
     - Row ``taps_equalize_settling`` (0.3 % left at tt, 5.6 % at ss_cold against
       5 %) and the stretch row ``lifetime_transistors_10fc``. The case held: with
       the calibration from 20 fC the 10 fC conversion at 3 ns reads 656 ps off, so
       charge that does not scale with the light is still there. It stays open on
       the pending list.
