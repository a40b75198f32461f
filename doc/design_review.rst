Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults they could show.
A second reading of the plan added R8, and a review of the first landed channel (its
netlists, benches and extra runs) added R9 to R14. The change that followed from R10,
the summing-node common-mode hold, was reviewed twice before it was built, each time
by a reviewer who got only the specification and the written change
(``doc/common_mode_hold.rst``); their findings are H1 to H9. The sixteen-column
array was reviewed the same way before it was built, from the specification and its
written plan (``doc/array.rst``), together with two changes already built in the
single channel without such a review, the vocm buffer and the shorter boundary path.
That reviewer reported three faults, A1 to A3, and none that it could show in the
two built changes. It noted that the written description of the vocm buffer does not
say which drain is the output (it is the drain of the PMOS load that is not
diode-connected, tied to the pair's second gate). A review of the model, logic and
array landing reported R15 to R22. R15 and R21 are in the table; R16 to R20 and R22
are not entered or mended yet. The table keeps each fault, how bad it was, what
changed, and the test or run that covers it now.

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
     - The stretch row ``lifetime_transistors_10fc``. The case held in the first
       channel: with the calibration from 20 fC the 10 fC conversion at 3 ns read
       656 ps off. Most of that was R9. Since the common-mode hold (R10), the
       photodiode no longer moves between vref and the summing nodes within a frame,
       so the equalize settling row of the first channel was removed.
   * - R9
     - The run-down reference woke up 4.5 us after power-down release, so the first
       total-frame slot had no PMOS current for 28 cycles at tt and code_total read 16
       to 24 counts high.
     - blocker
     - Every internal node of the run-down has a power-down level, and a start-up
       window connects fast replicas to the reference nodes for the first 0.3 to
       0.5 us after release.
     - Row ``wakeup_rundown`` (bench ``rundown_wakeup``, every corner): 0.04 % at tt,
       1.99 % at ss_cold against 2 %.
   * - R10
     - Nothing held the summing-node common mode during a window, so the photodiode
       supplied part of the light itself: 88 % in the taps at tt, 80 % at ss_cold,
       and the uncalibrated centroid moved by 1.8 ns between those corners.
     - blocker
     - The common-mode hold cell ``tyrlux_cmhold`` (H1 to H9 below), and the
       photodiode parked on both summing nodes between windows.
     - Rows ``frontend_light_share``, ``frontend_centroid``, ``hold_phase_margin``,
       ``wakeup_hold`` and ``channel_centroid`` at every corner.
   * - R11
     - The ota, loop and integrator benches bias the OTA from ideal sources at 10 and
       5 uA at every corner, while the bias cell gives other currents there.
     - major
     - The three benches instantiate the bias cell and take ibias, vref and vocm from
       it. With vocm from the cell the integrator's common-mode drift read 2.4 to
       3.5 mV, which a vocm buffer fixed (design notes, bias).
     - Rows ``ota_dc_gain``, ``loop_phase_margin``, ``cmfb_phase_margin``,
       ``integrator_cm_drift`` and ``bias_vocm_peaking``, every corner.
   * - R12
     - The comparator is characterised 0.2 V above the integrator's crossing level.
     - major
     - The comparator benches drive the inputs at vdda/2. Low-Vt input and latch
       devices keep the decision within 4 ns at ss_cold there. The trim range at
       ss_cold (22.0 mV extracted against 25 mV) is open, with three attempts in the
       design notes.
     - Rows ``comparator_*`` with ten samples at every corner, on the extracted
       comparator.
   * - R13
     - The auto-zero rows cannot fail without mismatch.
     - major
     - The rows run on a short bench (``integrator_az``) with five fixed-seed samples
       at every corner. They first read 57 uV at ff_hot, and smaller PMOS gate
       switches in the feedback network brought that to 34 uV.
     - Rows ``integrator_az_sum_difference`` and ``integrator_az_output_difference``.
   * - R14
     - The boundary reaches the tap switches 0.64 to 1.25 ns late through six gates,
       which moves the centroid by -0.69 ns at tt and -1.27 ns at ss_cold.
     - major
     - Three gates fewer (the boundary enters the select and late-request gates
       from the pin) and tap switches twice as wide: the early switch opens 0.47,
       0.80 and 0.33 ns after the pin at tt, ss_cold and ff_hot. A path with
       standard-Vt gates (0.22 to 0.42 ns) was tried and not kept, because the
       front end's own lag of 1.1 to 1.4 ns was then left uncompensated and
       ``channel_centroid`` read +1.007 ns at ss_cold (design notes, boundary path).
     - Row ``taps_boundary_delay`` (at most 1 ns, every corner), the ``taps``
       figures ``boundary_open_ps`` and ``boundary_close_ps`` and
       ``taps_break_before_make`` at every corner, and ``channel_centroid``.
   * - R15
     - At 70 C and 1.62 V the OTA gain misses 60 dB at every process, within the
       bench's -0.1 to 0.7 V differential and more beyond it.
     - blocker
     - Open. The documents name the range and the whole miss.
     - Row ``ota_dc_gain`` through ``at`` (pending).
   * - R21
     - The model and agreement benches characterised every block at every corner
       twice, and the channel bench repeated the agreement's conversion.
     - major
     - One command bench, ``channel``, characterises the blocks once a corner
       beside its conversion and prints the channel, model, agreement and front-end
       figures. Long runs take their own pool of core slots.
     - The rows of ``channel`` at every corner, and the time that ``.ci/run``
       prints. CI is still over its budget on this machine (README, CI time).
   * - H1
     - The hold cell returns the frame's whole common-mode charge (about 1 pC at the
       overflow count) through vref at the start of auto-zero, so the held level and
       vref can differ by millivolts during the next frame.
     - major
     - Within a frame the photodiode is no longer returned to vref, so the held level
       only has to be steady, not equal to vref. The auto-zero switch of the cell is
       2/0.15 so the cell itself settles in 80 ns.
     - ``channel`` front-end frames (run-down and second auto-zero inside the bench, every corner).
   * - H2
     - The held level differs from vref by the charge of the cell's auto-zero switch.
     - major
     - The cell's switch opens two gates after az, before the summing-node switches,
       and has a half-size dummy. With the photodiode parked on the summing nodes the
       offset from vref no longer reaches the taps.
     - ``channel`` front-end dark frames.
   * - H3
     - The cell is undefined at wake-up unless auto-zero is held from release.
     - major
     - The logic holds az from release until the first frame, and in power-down s and
       y are pulled to vssa.
     - Row ``wakeup_hold`` (0.04 mV at ss_cold).
   * - H4
     - The power of the cell and of a faster OTA was not worked out.
     - minor
     - The cell takes 65 uA and the OTA tail doubled.
     - Row ``active_power`` (whole-channel conversion at tt).
   * - H5
     - With the drain switch used only outside frames, light and dark current between
       windows reach the integrator, and the specification's drain tap no longer holds
       the photodiode between windows.
     - blocker (as reported)
     - Kept, with the reason. That light enters both summing nodes equally and the
       hold cell absorbs it, so it adds no difference charge beyond the mismatch of the
       two equalize switches (about 0.0003 fC a period by the reviewer's own figure).
       Between windows the drain phase now parks the photodiode at the held common
       mode through the equalize pair, as the review of the first landing asked
       ("return the photodiode to that level rather than to vref"), and the drain
       switch to vref holds it outside frames.
     - ``channel`` front-end share and dark frames.
   * - H6
     - The equalize switches' own charge at turn-off leaves the photodiode a few
       millivolts off the held level, which the early tap pays back every period.
     - blocker (as reported)
     - The pair already has a dummy of one whole switch on the photodiode, and the
       early and late dummies were resized (L = 0.18) until the dark charge with the
       summing nodes held met 0.03 fC a period at every corner.
     - Rows ``taps_injection`` and ``dark_charge_*``.
   * - H7
     - Equalizing for 10 ns doubles the leak of the auto-zero residual between the
       summing nodes.
     - major
     - The equalize switches are now long (L = 2.5, over 25 kohm each), since they only
       have to keep the photodiode at the held level.
     - Row ``taps_equalize_leak`` (50 uV across for 10 ns) and the forced 0.1 mV dark
       frames in ``channel``.
   * - H8
     - Frame entry: the photodiode comes from vref on the drain switch when the first
       window opens, one step of the held level's offset.
     - minor
     - Accepted. It happens once a frame, in both frames alike.
     - ``channel`` front-end dark frames.
   * - H9
     - The differential loop is slower with the hold capacitors on the summing nodes.
     - minor
     - The OTA tail is twice as wide.
     - Row ``loop_phase_margin`` and ``dm_unity_mhz`` in ``loop``.
   * - A1
     - Shared run-down gate lines carrying the gates of 80 units (16 columns x 5,
       L = 20 um) charge from one 1 uA diode: the slew alone takes about 6 us, far
       past ready at 1.8 us. The core's NMOS line would carry 48 large mirror gates the
       same way.
     - blocker
     - The shared parts hand each column currents. A PMOS copy line with sixteen
       small gates gives each column 1 uA of run-down reference and 2.5 uA of bias,
       and each column rebuilds its own lines with the single channel's devices, so
       each line carries one column's gates.
     - ``array_reference`` (every corner, mismatch samples): run-down and bias error
       of the worst column at ready.
   * - A2
     - One vocm buffer (2.5 uA tail, 1 pF) for sixteen columns slews too slowly at
       wake-up, and the lockstep kicks of sixteen CMFBs bring back the drift that the
       buffer was built to remove. vref's drive was not stated.
     - major
     - A vocm buffer and a vref follower in every column, each with the single
       channel's sizes, driven from the shared core.
     - ``array_reference``: vocm and vref at ready, and the droop of vref when the
       columns' run-downs stop at different times.
   * - A3
     - No conversion of the array runs in CI, and a whole sixteen-column conversion
       on transistors would take hours.
     - major
     - Accepted as the plan states it. The shared parts are judged with all sixteen
       columns' loads on transistors in CI, the sweep over lifetime and intensity runs
       on the model of sixteen columns in CI, and a two-column conversion on
       transistors is a make target whose result the README records.
     - ``array_reference``, ``array_power`` and the ``channel`` bench's array rows in
       CI, and ``make array2`` by hand.

