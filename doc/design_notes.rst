Design notes
============

Each entry is a failure met while designing, with its cause and what we changed.
Figures come from schematic simulations in ngspice of the bench named, at the corner
given.

Taps
----

Power-down leakage
   The first taps cell drew 156 nA at ff_hot in power-down and the first run-down
   52 nA. Regular ``pfet_01v8`` logic at L = 0.15 leaks about 2 nA for each 0.42 um
   there. Every logic PMOS is now high-Vt, which brings the taps to about 2 nA and
   the run-down well under 1 nA (``taps_eq`` and ``rundown``, ff_hot).

Switch type
   Regular-Vt NMOS switches at a 0.8 V node and 1.62 V measured 140 kohm to
   1.3 Mohm. Every signal switch is now ``nfet_01v8_lvt``.

Drain injection at ss_cold
   The dark injection was 0.087 fC a period at ss_cold. The drain switch's charge on
   the photodiode reached the early tap through the incomplete equalize. A 0.42 um
   dummy on the 1.1 um drain switch brought it to 0.0085 fC. A full half-size dummy
   over-corrects to +0.03 fC, so the dummy is sized between the two and has to be
   revisited when the equalize drive changes.

Equalize settling over corners
   With the gate driven to vdda the equalize resistance moves by about 2.3 times
   over the corners. At ss_cold 17.5 % of a 100 mV photodiode step is left after
   5 ns, while the leak at ff_hot (0.008 fC) leaves no room for a stronger switch.
   This is open. The likely fix is a gate level for the equalize switches from a
   small replica bias, so that the on-resistance follows a resistor and not the
   threshold and supply.

Boundary path
   The boundary reached the tap switches through six gates (a power-down NAND, an
   inverter, the select NOR and its inverter, the request NOR and the
   break-before-make NAND4), all with high-Vt PMOS. In ``taps`` (threshold 0.3 V
   above vref) the early switch opened 0.72 ns after the pin at tt and 1.26 ns at
   ss_cold. The boundary now enters the select NOR and a three-input late-request
   NOR straight from the pin, since the request gates already hold both taps off in
   power-down. Three gates are gone, and the early switch opens 0.47, 0.80 and
   0.33 ns after the pin at tt, ss_cold and ff_hot.

   A shorter path than that moves the uncalibrated centroid. With standard-Vt
   pull-ups of twice the width the switch opened 0.28, 0.42 and 0.22 ns after the
   pin, but the front end's own lag was then no longer offset. That lag is the tap
   switch resistance times the photodiode capacitance, plus the summing-node
   difference that the photodiode carries across at the boundary. In a short
   two-frame deck of eight periods (schematic, 3 ns, 20 fC) the front-end centroid
   read +1.11 ns at tt and +1.44 ns at ss_cold, against +0.70 and +0.62 ns with the
   old path. Tap switches twice as wide (1.68 um) took 0.2 ns of lag off at tt and
   0.5 ns at ss_cold, yet ``channel`` still read +1.007 ns at ss_cold. Switches three
   times as wide pushed the dark injection to 0.07 to 0.13 fC a period at tt and
   ff_hot. The cell therefore keeps high-Vt gates on the shorter path with the
   twice-wide switches, and ``channel`` reads +0.70 ns at ss_cold. The rest of the
   lag needs a faster integrating loop.

Tap switch dummies
   With the tap switches twice as wide, the photodiode-side dummies of
   0.84/0.18 left 0.03 to 0.065 fC a period of injection at tt and ff_hot, and
   0.84/0.19 made it worse. The dummy takes back the part of the channel charge that
   goes to the photodiode at turn-off, and that part grows with the switch's speed.
   At 0.84/0.165 ``taps`` reads 0.008, 0.016 and 0.012 fC at tt, ss_cold and
   ff_hot.

Run-down
--------

Model bins at the corners
   The run-down current was 6 % off at ss_cold and ff_hot when the reference was one
   device of 25 fingers, because it fell into other model bins than the 1 um output
   units. The reference is now 25 copies of the output unit, which keeps it within
   about 1.5 %.

Simulation cost
   Drawn as 25 separate units with a cascode each, the three references held 150 of
   the macro's 600 transistors, and a whole conversion ran far past its CPU budget.
   The references now share one cascode each and use copies (``mult``) of the unit.
   Their mismatch sets only the absolute current, not the 0.6 ratio, which comes
   from the five output units a side, and these stay separate instances.

Ratio under mismatch
   With fixed-seed mismatch the 0.6 ratio moved by up to 1.6 % over five samples at
   tt, against 0.5 %. The output units need about six times their area in strong
   inversion, or unit rotation. This is open.

Ratio bench across two cells
   The ratio bench took the difference-frame current from a second cell, so each
   mismatch sample added the two cells' reference mismatch (1.57 to 1.87 % at tt).
   The macro has one cell and switches rd_diff between the frames, so the bench now
   sweeps one cell twice with rd_diff low and then high. The same five samples read
   0.38 to 0.77 %, and a 20-sample run gives a sigma of about 0.57 % (NMOS side) and
   0.56 % (PMOS side), as the kit's mismatch model predicts for W = 1, L = 20 units
   (the ratio error is 0.4 times the difference of the mean unit errors of units 1
   to 3 and units 4 and 5).

Matching against wake-up
   Three resizes met the ratio and failed the wake-up. Each was run on variant
   netlists of the cell through ``rundown`` (five samples at tt) and
   ``rundown_wakeup`` (three corners).

   1. Output units six times larger (W = 6, L = 20), with references and replicas
      scaled alike: 0.23 to 0.47 % (20 samples reach 0.84 %), but the current at
      ready is 87 to 102 % low, because the bias lines carry six times the gate load.
   2. Stacks of four W = 1, L = 20 units (L = 20 is the last model bin): 0.09 to
      0.45 % and a sigma of about 0.15 %, but 100 % low at ready. The stack's inner
      nodes charge through the unit's own 40 nA, which takes 2 to 2.6 us.
   3. Stacks of five (NMOS) and four (PMOS) with small references trimmed to track
      the units, so that the references no longer load the bias lines: 0.06 to
      0.31 %, but still about 100 % low at ready, settling after about 6 us.

   The cell keeps its W = 1, L = 20 units, and ``rundown_ratio_mismatch`` stays open
   at 0.77 %. Taking the 0.6 ratio from the reference (switching the NMOS diode
   between 24 and 40 2/3 unit copies, so that the output units cancel) or a start-up
   that holds the cascode sources would let larger units wake in time.

Wake-up
   The references left power-down at the rails, and 1 uA had to charge about 5 pF
   of L = 20 gates on vbn before the PMOS copy could pull vbp down. The cascode
   sources also floated and were kicked to nearly 3 V, so neither side gave any
   current at ready, and ``rundown_wakeup`` read 100 % low at every corner.
   The internal nodes are now held at the rails in power-down. For the first
   0.3 to 0.5 us after release, an RC window connects fast L = 1 and L = 2
   replicas at the unit's current density to vbn, vbp and both cascode gates, and the
   references then settle from a few millivolts away. The run-down current is now
   within 2 % by 0.93 us at tt, 1.34 us at ff_hot and 1.79 us at ss_cold, where
   it reads 1.99 % at ready.

Integrator
----------

OTA gain
   The first OTA reached 59 to 60 dB. Low-Vt PMOS cascodes at L = 0.5 gave a gm ro
   of only about 10, and the input pair at L = 0.35 had 15 uS of output conductance.
   Cascodes at L = 1 to 2, the input pair at L = 1 and weakly inverted output
   sources (48/2) give 63 dB at ss_cold and 67 dB at tt (``ota``).

Input pair type
   An NMOS input pair left about 70 mV for its tail at ss_cold with the gate common
   mode at vocm - 0.16 V (0.65 V). The pair is now low-Vt PMOS with its well tied to
   the tail. Regular PMOS needed about 1.2 V of source-gate voltage at 2 uA/um, so
   every analog PMOS is low-Vt.

Output range at ss_cold
   Raising the NMOS cascode bias with an L = 2 cascode pushed the folding node to
   0.37 V, and the gain at the low end of the output range fell to 49 dB. A retuned
   weak diode (0.55/2) holds the folding node at 0.26 V.

OTA gain at 70 C and 1.62 V
   The ``ota`` bench sweeps the output from -0.1 to 0.7 V differential. At 70 C and
   1.62 V the least gain there is 58.1 dB at tt, 57.5 dB at ss_cold and 57.5 dB at
   ff_hot, at the 0.7 V end, against 65.1 dB or more at every other combination of
   0 and 70 C and 1.62 and 1.98 V (``signoff sim ... ota --at``, by hand). The output
   cascodes leave saturation there. Past the sweep the gain falls faster: at fast,
   70 C and 1.62 V it reads 60.6 dB at 0.65 V, 53.6 dB at 0.75 V and 37.8 dB at
   0.95 V (a copy of the bench widened to 0.95 V, by hand). A 20 fC total frame ends
   at 0.75 V at ff_hot, where the capacitors are low (``integrator``, step_v), and
   255 counts lie near 0.95 V, so at that supply and temperature the integrator runs
   out of swing before the count overflows. Not mended yet.

CMFB reference error
   A self-cascoded replica of the output sink held its drain at 0.14 V and gave 10
   to 21 mV of common-mode error. A plain diode replica sized for the sink's lower
   drain voltage gives 0.5, 1.5 and 0.1 mV at tt, ss_cold and ff_hot.

Logic leakage
   Minimum-length logic in the integrator leaked about 54 nA an inverter at ff_hot,
   370 nA in power-down. The integrator's logic is now at L = 0.5 with minimum
   widths, 26 nA in all.

Summing-node difference under mismatch
   The auto-zero rows read zero without mismatch by construction. With ten
   fixed-seed samples ``az_sum_diff_uv`` reached 57 uV at ff_hot against 50 uV.
   About half of it was mismatch in the charge of the lvt PMOS gate switches of the
   feedback network (4/0.35) when az ends, and most of the rest the OTA's offset
   moving between az and the frame. The PMOS gate switches are now 1/0.35 (the NMOS
   half still carries the az current), and ``integrator_az`` reads at most 45.5,
   39.5 and 34.2 uV over five samples at tt, ss_cold and ff_hot, with the output
   difference at most 0.073 mV.

Common-mode hold
----------------

These notes come from a short front-end deck of two frames with bench-driven
controls (schematic, 3 ns, tt unless named), built while the hold cell was drawn up,
and from the ``frontend``, ``holdloop`` and ``channel`` benches.

Light lost to the common mode
   With nothing holding the summing-node common mode, the photodiode followed it
   and supplied part of the light itself. The short deck read 89.5 % of the light in
   the taps and a front-end centroid of +1.35 ns. A capacitively coupled,
   auto-zeroed common-source stage (``tyrlux_cmhold``) now holds the common mode
   during frames and run-down slots.

Auto-zero switch at ss_cold
   The first s-to-y switch (0.42/0.15) was about 15 kohm at ss_cold. With the
   sense node behind it, the self-biased stage rang and was still 12 mV from its
   balance at the end of the 80 ns auto-zero. The switch is now 2/0.15 with a
   half-size dummy on s.

Photodiode returned to vref
   The hold cell returns the light's whole charge (0.8 pC at 20 fC a pulse)
   through vref at every auto-zero. vref dipped by 13 to 28 mV and recovered during
   the next frame, while the held level stayed where auto-zero left it. With the
   drain switch still returning the photodiode to vref each period, the difference
   frame pumped 7.8 fC a period through the photodiode, the share fell to 95 % and
   the front-end centroid rose to +1.17 ns at ss_cold. Within a frame the
   photodiode now rests on both summing nodes through the equalize switches for the
   whole drain cycle, and the drain switch to vref acts only outside frames.

Equalize strength
   Equalizing for 10 ns instead of 5 ns doubles the leak of any summing-node
   difference through the equalize pair. The photodiode only has to follow the held
   level now, so the equalize switches went back to long devices. At L = 1.2 the
   ``taps_eq`` leak with 50 uV across for 10 ns was 0.0127 fC at tt and 0.0156 fC at
   ff_hot against 0.01 fC, and at L = 2 still 0.0105 fC at ff_hot. They are now
   L = 2.5, which reads 0.0072 fC at tt and 0.0088 fC at ff_hot.

Dark charge with the photodiode parked
   With the long equalize pair, the ``frontend`` dark frames read about -0.09 fC a
   period at tt, although ``taps`` (summing nodes held by bench sources) read only
   0.04 fC. The pair's channel charge (about 5 fC) kicks the common mode of both
   summing nodes at every edge, and the hold cell corrects that kick while the
   photodiode already sits on one tap, so the photodiode's share of the correction
   lands in that tap alone. Half-size dummies on both summing nodes for the equalize
   pair and for the early and late switches remove the kick, and the early and late
   photodiode dummies went from L = 0.15 to 0.18, which balanced ``taps`` at all three
   corners (0.010 to 0.013 fC). The dark frames now read 0.004 to 0.015 fC with the
   real residual. With 0.1 mV forced between the summing nodes the difference frame
   still reads 0.037 to 0.051 fC (CI run), because a parked photodiode carries half the
   forced difference into each tap it joins. This is open.

Forced difference in the dark difference frame
   With 0.1 mV forced between the summing nodes the dark difference frame stays
   above 0.03 fC a period. A photodiode that visits both summing nodes every period
   carries part of the forced difference between them whatever the switches do.
   Parked between the nodes by the equalize pair it starts each window half-way,
   takes C_pd dV/2 from sum_e when the early tap closes and gives C_pd dV back to
   sum_l at the boundary, and the equalize phase returns C_pd dV/2, split between the
   nodes. That is 1.5 C_pd dV = 0.0375 fC a period for 0.25 pF and 0.1 mV, before the
   leak of the equalize pair itself (about 0.02 fC in 10 ns through two 25 kohm
   switches). Three attempts, each run through ``frontend``:

   1. Half-size summing-node dummies for the equalize, early and late switches and
      L = 0.18 photodiode dummies: 0.037 to 0.051 fC (earlier CI run).
   2. Tap switches twice as wide with retuned photodiode dummies (the boundary
      change): 0.050 to 0.056 fC (CI run of that revision).
   3. Equalize switches twice as long (L = 5), to halve the leak term: 0.041 fC at
      ff_hot, but the real residual then rose to 0.041 fC in the difference frame and
      the total frame reached 0.034 fC, so it was not kept.

   With the real auto-zero residual the difference frame reads within the limit
   (``dark_diff_real_fc``). The row stays open.

CMFB reference after the wider tail
   Doubling the OTA tail raised the current in the folding sinks from about 28 uA to
   45 uA, but the CMFB's replica diode was still sized for 28 uA. In ``integrator``
   the output common mode sat 34 mV from vocm at the end of auto-zero at tt. The
   replica is now W = 2.72 instead of 4.45, which gives 1.1 mV at tt, 0.4 mV at ff_hot
   and 7.3 mV at ss_cold.

Loop gain of the hold
   A plain common-source stage gave about 31 dB of loop gain. Each period y has to
   rise by the light's charge over 2 Cp, so the held level sagged by about 0.1 mV a
   period, and the share at 10 fC and ss_cold was 98.8 %. A cascode on the
   amplifier and a longer load give 50 dB, and the share is now above 99 % at every
   corner.

Differential loop with the hold capacitors
   Cs and Cp add about 1.2 pF to each summing node and halved the unity-gain
   frequency of the integrating loop in the ``loop`` bench (39 to 19 MHz with the
   bench's 10 uA bias). The OTA tail is twice as wide, which gives 21 to 23 MHz.

Comparator and bias
-------------------

Trim step over corners
   With a strong tail switch the trim step moved from 0.96 mV at ss_cold to 2.6 mV at
   ff_hot, because the offset that one unit capacitor makes follows the input pair's
   overdrive. A weak tail (0.8/0.5) and a 0.42/0.3 unit give 0.7 to 1.56 mV. The
   step at ff_hot (1.56 mV) and the range at ss_cold (23 mV) still miss 1.5 mV and
   25 mV, because the two ends cannot both be met with this scheme.

Trim step after the simulation-cost change
   With each trim bit drawn as copies of the unit instead of separate instances, the
   regeneration nodes carry fewer estimated wire loads, so each unit capacitor moves
   the offset further. The step at ff_hot rose to 1.7 to 1.9 mV (``comparator``, ten
   samples) and the range at ss_cold to 27 mV, which now meets 25 mV. The step at
   ff_hot is open: a smaller unit or a second, finer unit for the two low bits would
   restore it.

Untrimmed offset
   Small input and latch devices gave an offset sigma of about 14 mV. An input pair
   of 2 x 4/0.5 a side and latch pairs of 1.5/0.3 bring the worst of ten samples to
   about 7 mV.

Trim step against range at the decision level
   The comparator bench drove its inputs 0.2 V above vdda/2, while the integrator
   outputs cross at vocm, about vdda/2. At vdda/2 the decision at ss_cold took
   5.1 ns, the step read 0.94 to 1.69 mV and the range 22.4 to 40.3 mV over the
   corners (no mismatch). Low-Vt input and latch NMOS, a 1.0/0.5 tail and 1.26 um
   set/clr buffer PMOS bring the delay to 3.55 ns at ss_cold. The trim units are
   now separate 0.42/0.26 instances, so each draws its own mismatch. Over ten
   samples the step is 0.63 to 1.38 mV and the trimmed offset at most 0.53 mV at
   every corner, but the range at ss_cold is 20.2 mV against 25 mV.

   The unit's own capacitance moves only 4 % over the corners (0.72 fF at ss_cold,
   0.75 fF at ff_hot). What moves is the latch's sensitivity to a capacitance on rp:
   1 fF shifts the offset by 1.27 mV at ss_cold and 2.20 mV at ff_hot. The offset
   also grows with the logarithm of the capacitance ratio, so 31 units reach only
   about 0.8 of 31 steps. Meeting both rows needs a ff_hot to ss_cold spread under
   about 1.45. About fifteen variants stayed between 1.6 and 2.0. Three of them:

   1. A larger unit (0.42/0.28): range 21.7 mV at ss_cold, step 1.44 mV at ff_hot.
   2. More fixed symmetric load on rp and rn: spread 1.89, worse.
   3. A complementary array that keeps the total capacitance on rp plus rn
      constant: spread 2.03, worse.

   ``comparator_trim_range`` stays open at 20.2 mV. A tail current taken from the
   bias cell, so that the latch's speed holds over the corners, would narrow the
   spread but needs a new port.

Drawn comparator
   The comparator is drawn by ``layout/tyrlux_comparator.tcl`` (848 um2, 27.9 um by
   30.4 um; ``signoff run signoff/tyrlux_comparator.toml``). Its extraction carries
   11.9 fF of wiring on rp and 11.5 fF on rn, against the 19 fF that the wire-load
   estimate put on each, so every trim unit weighs about 10 % more. Over ten samples
   on the extracted netlist the step at ff_hot reads 1.38 to 1.50 mV, at its limit,
   and the range at ss_cold 22.0 to 22.3 mV. A 0.42/0.25 unit would have taken the
   step off the limit, but its narrower finger pitch broke the poly spacing and
   metal 1 area rules in the trim array, so the unit stays 0.42/0.26. The 0.4 fF
   between rp and rn comes from their crossings at different heights in the routing
   channel, and the systematic offset reads 0.30 to 0.67 mV over the corners.

Power-down leakage of the comparator
   After the comparator changes, ``powerdown`` read 269 nA at ff_hot against 200 nA.
   A probe with an ammeter in each block's supply put 232 nA in the comparator and
   70 nA in the integrator. In the comparator alone (pwr_dn high, clock running,
   ff_hot) the off standard-Vt PMOS of the phi driver (W = 2) leaked 54 nA, the SR
   latch 42 nA and the two set/clr buffers 36 nA each. The phi driver and the SR latch
   PMOS are now high-Vt, which brings ``powerdown`` to 174 nA. High-Vt set/clr buffers
   as well gave 102 nA, but they lifted the trim step at ff_hot to 1.5625 mV in two
   of ten samples, so they stay standard-Vt. The decision time at ss_cold is 3.53 ns
   (``comparator``, ten samples, extracted).

Trim code from the comparator bench
   The dark conversion first ran the comparator bench alone with the header (and so
   the seed) of its own mismatch sample and converted with the code it found. The
   codes came out worse, 1.5 and 4.5 LSB off. ngspice draws each device's mismatch
   in the order in which it expands the netlist, and a comparator inside the front
   end gets other numbers than one on its own: the input pair's delvto read
   0.0071 V against -0.0010 V alone (``show`` in both decks). The trim search now
   runs the comparator bench on the whole front end, with the integrator outputs
   forced by the bench's sources, which gives the same draws as the channel. It
   takes about 2.5 CPU-minutes a sample instead of 40 s.

Trim search outside sign-off
   Rerun by hand with the same header and netlist, the dark bench's trim deck of
   sample 1 gives code -1 (untrimmed offset 0.91 mV), where the CI run of that deck
   gave -4 (4.59 mV). Two reruns by hand, one with an empty environment like CI's,
   agree with each other. Run again through ``signoff sim`` (darkconversion at tt,
   both samples), the search gives -4 for sample 1 and -1 for sample 2, so sample 1
   agrees with CI, and the by-hand reruns most likely carried the second sample's
   seed. The dark conversion uses the code that its own run finds, so the row is
   judged consistently either way.

Bias start-up at ss_cold
   The bias took 2.6 us to settle at ss_cold. The kick pulled the PMOS gate and the
   detector released it before the loop carried current, so the core crept up from
   a low current. The kick now pulls the NMOS gate from vdda, so the core settles
   from above, and a stronger detector stops it. Settling is now 0.9 us at ss_cold
   (``bias``).

Bias current over corners
   The bias cell drew 47.5 uA at ff_hot against 40 uA (``bias``). Its core runs near
   weak inversion, so the current goes as T/R, and the high-po core resistor spreads
   by 12.5 %. Together these gave 1.30 times the typical current at ff_hot. The
   bench's load stand-ins also read the OTA current 7 % low. The core resistor is
   now n+ diffusion, whose temperature coefficient cancels most of the rise with
   temperature and whose spread is about half, so the outputs sit at 0.86 to 1.18 of
   nominal over the corners. The unit is now 1.25 uA, and the core and mirror
   devices are larger for matching. The cell draws 30.6, 26.4 and 36.0 uA at tt,
   ss_cold and ff_hot, and 39.0 uA in the worst of 20 mismatch samples at ff_hot.
   The kit gives the diffusion resistor no mismatch model.

vocm against the CMFB's switch charge
   Once ``integrator`` took vocm from the bias cell instead of a bench source,
   ``cm_drift_mv`` read 2.4 to 3.5 mV, while the outputs' own common mode moved by
   less than 0.3 mV. The CMFB's refresh switches pumped the divider by up to
   1.65 mV and the az switches kicked it by about 2.5 mV when az ended, and vocm
   crept back during the frame. A unity-gain buffer with a 2.5 uA tail now drives
   vocm, which brings the drift to 0.02 to 1.55 mV. One ss_cold mismatch sample
   still reads 2.10 mV, so the vocm-side switch charge in the CMFB and the feedback
   network should be balanced for margin.

Start-up at sf_cold
   ``signoff run tools/crossed_corners.toml`` found that after a slow supply ramp from
   an all-zero state the bias stayed off at sf_cold (slow NMOS, fast PMOS, 1.62 V,
   0 C): ``bias_startup`` read 99.9995 %. With no current in the core, vp sits only
   a threshold below vdda, and the fast 4/0.5 PMOS of the ready detector already
   pulled ok high against its long pull-down, which ended the start-up pulse. The
   detector is now 1/1: the start-up holds until the core carries current, and the
   cell starts at all eight crossed corners and the three locked ones (``startup``,
   ``bias``).

Divider leakage
   The vocm divider's top switch (1/0.15 PMOS with the whole supply across it) leaked
   29 nA at ff_hot in power-down. A high-Vt 2/0.35 switch brings the bias cell to
   0.16 nA.

Power-down operating point
   At ss_cold the power-down operating point failed to converge, with vref and vocm
   floating and a hold device at L = 20, past the model's largest bin. vref and vocm
   are now clamped in power-down and the hold device is two L = 8 devices in series.

Whole channel and benches
-------------------------

Cosimulation vector order
   The control logic's outputs never moved in the first cosimulation. d_cosim maps
   its port list onto the Verilog vectors most significant bit first, so the first
   listed output was bit 28. The wrapper now concatenates its outputs in the order
   of the instance line.

Conversion time
   The first whole conversion took about 90 s of CPU a microsecond, over 17 minutes
   for the 11.5 us run. XSPICE cuts the truncation tolerance to 1 whenever an A
   device is present; restoring the analog default (``xtrtol=7``) removed about a
   fifth of the time points, KLU shortened each, the light is sampled every 0.5 ns
   instead of 0.25 ns, and the trim and reference copies above removed 120
   transistors. The comparator now also stops with the count.

   At the typical corner a conversion then took 251,000 Newton iterations over
   59,000 time points, 7,200 of them rejected. About 24 of the 45 time points of a
   clock cycle sit at the two clock edges, where every corner of a 100 ps ramp
   restarts the step at a few picoseconds. The rest are set by the truncation error
   of the switching cells, and about 70 % of the CPU time goes into loading the
   transistors. Neither the light sources nor the cosimulation adds iterations.

   A reference run at ``reltol=1e-4`` and trtol 1 (269,000 time points) read codes
   192 and 119, against 193 and 119 at trtol 7, because trtol 7 integrated about
   0.07 fC a period too much. The deck now runs at trtol 10 and ``vntol=1e-4``,
   which reads 192 and 119 with the reference's centroid, integrates the total
   frame within 0.01 % of it, and needs 15 % fewer iterations. Higher values are
   not safe, because trtol 12 read 190 and 118 and trtol 14 read 192 and 118.
   Device bypass saved a quarter of the time but read 210 and 124, because the
   run-down mirrors drift below its thresholds. The square clock of XSPICE, a gear
   method and a behavioural clock without breakpoints were slower or less accurate.
   The agreement at trtol 10 is shown at tt, 3 ns and 20 fC only, on the channel
   before the common-mode hold was added.

Light as a sampled waveform
   A PWL photocurrent sampled every 0.5 ns made each of its 8,000 corners a
   breakpoint, and every breakpoint cost about four time points of the whole macro
   (a 1 us probe went from 2,800 to 10,000 time points with 2,000 such corners). The
   light is now a set of behavioural sources that evaluate the convolved pulse at
   every time point, and a dark run has no light source at all.

CMFB refresh and simulation time
   With the CMFB refreshing, every clock cycle costs about 48 time points, against 28
   in power-down. The CMFB now pauses while the comparator counts, which also keeps
   the two clocked blocks from running together, and refreshes again once the count
   has stopped.

Uncalibrated centroid at tt
   The first whole conversion at tt (3 ns, 20 fC) read codes 182 and 101, a centroid
   of 13.4 ns against 10.5 ns. Waveforms of the difference frame show three causes.
   The summing nodes part by up to 9 mV during a pulse, because the loop's unity gain
   is about 40 MHz rather than 70 MHz, so when the boundary moves the photodiode to
   the late tap it carries the charge not yet integrated with it; with the tap switch
   this acts as an RC delay of about 1.1 ns on the light. The equalize switches left
   18 % of the 23 to 27 mV step between vref and the drooped summing nodes on the
   photodiode, and that charge (about 1 fC a period) lands in the early tap at every
   window start, which weighs the difference frame more than the total frame. The
   boundary reaches the tap switches about 1 ns late, which moves the other way.
   The equalize switches are now L = 0.3 instead of 0.6, which leaves 0.3 % of the
   step at tt and 5.6 % at ss_cold, at the price of 0.017 fC of leak at ff_hot
   against the 0.01 fC budget. The loop bandwidth is still open.

   Two experiments at tt pointed the way but were not taken into the design.
   Raising both bias currents from the bias cell by 1.6 times (OTA and CMFB
   together, so the CMFB reference keeps its ratio) gave +1.61 ns at 321 uW. Early
   and late switches three times wider, with their dummies, gave +1.93 ns. Both were
   channel runs at tt on copies of the netlists.

   The causes turned out to be elsewhere. The run-down reference was still waking up
   in the first slot (see Run-down, Wake-up), which alone read code_total about 16
   counts high, and the photodiode followed the summing-node common mode (see
   Common-mode hold). With both fixed, the ``channel`` bench reads +0.58 to
   +0.68 ns over the three corners (CI run of the revision that added the hold). What is left is mostly a delay of the
   light by the integrating loop and the tap switch resistance, partly offset by the
   late boundary path.

One characterisation a corner
   The model and agreement benches each characterised every block at every corner,
   and the channel bench converted at 3 ns and 20 fC, which the agreement bench
   repeated. One command bench, ``channel``, now runs the block benches, both
   front-end runs and the conversion side by side, then the model's sweeps, and
   prints the conversion's, the model's, the agreement and the front-end figures.
   Its tt figures by hand matched those of the three benches in the CI run of
   0f03bfa (centroid +0.7045 ns, 386.9 uW, agreement 1 LSB, lifetime error 113 ps).

Core slots
   In the first clean-clone CI run of the merged bench on this machine, the
   ss_cold and ff_hot conversions of ``channel`` waited 45 minutes for a slot,
   because a waiting run blocked on one chosen slot while others came free, and
   the lifetime bench ran out of its 45 minutes. Polling every slot was not
   enough: in the next run short runs kept taking slots as they came free, and 57
   minutes in, four long runs of ``channel`` had not started. Long runs (whole
   conversions and front-end runs) now have a pool of one slot a core and short
   runs a pool of four, so every long run starts in the first or second wave. The
   CI run of 7733137 then took 59.2 minutes and 450 CPU-minutes, still over the
   budget of 30 minutes and 200 CPU-minutes: each of its fifteen long runs takes
   about 17 CPU-minutes on this machine.

Logic image shared between parallel runs
   Three of four conversions run side by side from one Icarus image lost their
   cosimulation ("input counts: 4/0") and ran with the logic absent. Each run now
   gets its own copy of the image, and a run whose done output is low at the end
   fails.

Leakage at the summing nodes in benches
   The default gmin puts about 0.65 pA across each junction on the photodiode, which
   reads as about 0.03 fC a period in the dark. The taps benches set gmin to 1e-15.

Crossed corners
---------------

``tools/crossed_corners.toml`` runs the short block benches with their rows at the
crossings of the specification's ranges: slow and hot (ss_hot), fast and cold at low
supply (ff_cold), fast and hot at low supply (ff_hot_low), passives against transistors
(ss_cold_rlow, ff_hot_rhigh) and the skewed processes cold at low supply (sf_cold,
fs_cold). It is run by hand, outside CI. On the schematic, with the comparator
extracted, it found:

* The bias did not start at sf_cold. Mended, see start-up at sf_cold.
* OTA gain 57.6 dB at ss_hot and 57.5 dB at ff_hot_low against 60 dB, over the
  bench's -0.1 to 0.7 V differential. It is the miss of OTA gain at 70 C and 1.62 V
  above. Open.
* Run-down current at ready 3.7 % off at ss_hot and 3.2 % at ff_hot_rhigh against
  2 %. The start-up window is timed for the locked corners. Open.
* Comparator trim range 24.5, 22.3 and 21.3 mV at ss_hot, ss_cold_rlow and fs_cold,
  the open ``comparator_trim_range`` row at more corners.

Every other row of those benches holds at every crossing.


Model and control logic
-----------------------

Start edge at the end of a conversion
   The first logic bench read the control's expected state on the same rising edge
   that updates it, so a start meant for cycle 927 went out in cycle 928 and was then
   accepted two edges after busy fell, as the synchronizer allows. It showed as a
   false "start during a conversion was taken". The bench now reads its reference
   1 ns after each edge. A start edge in cycle 927 or earlier is dropped, and one in
   cycle 928 or later starts the next conversion.

Model codes against the model's own count
   The model's integrator adds the auto-zero remainder first and then each period's
   charge, while its expected codes first summed the frame and then added the
   remainder. With a nonzero remainder the two could round apart by one LSB at a
   threshold. Both now sum in the same order.

Holes in the logic checks
   Two slips pass the logic checks (tried on copies of the control): a code_total
   that is not cleared at the accepted start passes the logic bench, which does not
   require the codes to read zero during a conversion, and a ``phase`` register
   without its reset passes the reset test, because it sets itself at each frame
   start and never reaches an output. Both are listed misses of the benches, open.

Front-end frames in the model's characterisation
   The model's characterisation needs the same total and difference frames that the
   front-end rows are judged on, so the front-end bench's four runs (20 and 10 fC,
   dark, and dark with 0.1 mV forced) run inside ``channel``, which prints the
   front-end figures beside the model's. Starting those runs from an operating point
   instead of power-down would save 1.5 us a run, but the total frame then read a
   twentieth of its charge (schematic, tt), so they still start from power-down.

Model against transistors at ss_cold
   ``agreement`` (3 ns, 20 fC, schematic with the extracted comparator) reads
   code_diff 147 on transistors and 149 on the model at ss_cold, at the 2 LSB limit,
   against 1 LSB at tt and 0 at ff_hot (runs by hand with ``signoff sim``). The
   model's code_total is one count high there too, so the model carries slightly more
   charge a frame, or removes slightly less a run-down cycle, than the conversion.
   The run-down bench holds the summing nodes at 0.65 V with bench sources, while in
   a conversion they sit at the held common mode. This is the first place to look
   if the row moves.

Comparator searches in the command benches
   The trim search inside the whole front end took about 190 s a sample, most of it
   in the offsets at code 0 and at the extremes, which the dark conversion and the
   model do not use. Their searches now stop at the code and its residual offset.

Run-down between the front-end frames
   Leaving out the run-down between the total and the difference frame of the
   front-end bench, so that auto-zero resets the integrator from 0.67 V instead of
   from near zero, moved the front-end centroid at tt from +0.644 to +0.816 ns, the
   10 fC shift from 4 to 57 ps, and the model's code_diff at 3 ns by three counts
   (``model`` and ``agreement`` at tt, schematic, by hand). Auto-zero does not reset
   everything that a full-scale output leaves behind, so the bench keeps the
   run-down, as a conversion has it. The front-end runs now hold a dark pair and then
   a lit pair each, which saves one wake-up a run.

Setup at the slow corner in the flow
   The falling-edge enables of the comparator and CMFB clocks decoded the next
   cycle from the cycle counter within half a period. At the flow's slow corner
   (ss, -40 C, 1.60 V) that logic took 4.8 to 6 ns against about 4.3 ns, and setup
   missed by 0.23 ns at one column and 1.44 ns at sixteen (``flow``). The look-ahead
   is now decoded from the next cycle's count and registered on the rising edge, so
   the falling-edge flops see two gates, and both sizes close with about 1.4 ns to
   spare. The platform's adder cells had turned the decode into half-adder chains
   that cost another 0.2 to 0.9 ns, so the flow maps the incrementers with ABC.

Sixteen-column array
--------------------

Figures from ``signoff sim`` runs of ``array_reference`` and ``array2`` by hand,
schematic with the extracted comparator.

One vref follower for sixteen columns
   In auto-zero sixteen columns' summing nodes put about 130 pF on vref, and the
   core's follower, with its 2.5 uA sink, left vref 61 mV off at ready at tt. Each
   column now has the core's follower, on a gate line shifted one follower Vgs above
   the core's vref.

vref rebuilt from a copied current
   A first per-column vref made from a copy of the core's current read 23 mV low at
   ss_cold and 34 mV high at ff_hot, because the drain-voltage trims of the core's
   L = 1 outputs drift with the supply. The level-shifted gate line replaced it.

Regular-Vt followers
   The gate line sat only 0.15 V under the copies' supply at ss_cold, and the shift
   source left saturation, which put vref 13 mV low. The followers and the shift
   diode are now low-Vt.

Wire on each column's iref
   With the run-down copies in the shared cell and up to 80 fF of wire on each
   column's iref, the worst column read 2.04 % at ready at ss_cold. The copies now
   sit in the columns, and it reads 1.92 % against 1.99 % for the single channel.

Shared run-down input
   A small input (one 1/1 unit against eight copies) woke faster but moved the
   sixteen columns' mean current over 195 to 237 nA across three mismatch samples.
   Long separate 1/8 units, kept biased through power-down, hold it at 202 to
   206 nA. Larger 2/16 units kicked the copy line at release and read 0.8 % at tt
   and 1.7 % at ff_hot at ready.

Low-Vt copies in power-down
   The low-Vt copies leaked 43 nA in power-down at ff_hot, 9.4 nA of it from the
   core's outputs into the pulled-up diode line. A high-Vt header and holding the line
   low bring the shared parts to 0.42 nA.

Ringing ammeters
   Trapezoidal integration rang on the summing-node ammeters of ``array_reference``
   and read 253 % at ready. The bench runs Gear with a 10 ns largest step.

Wide cosimulation ports
   d_cosim passes at most 32 bits a port. A 55-bit output vector of the two-column
   logic read all zeros and stalled the first two-column run, so its wrapper splits
   the outputs into two vectors.

vref after a column's own run-down stop
   A column's own run-down stop steps its vref by 0.3 to 0.6 mV, decaying over about
   0.5 us. The single channel has the same mechanism, and no bench measures it there.
   A stop in the last half microsecond of a slot could still be seen when the next
   frame starts. Open.

Flow run time
   At 16 columns the stock flow ran pin access twice, before global routing and again
   inside detailed routing, and detailed routing spent most of its time on met1
   shorts beside the li1 pins while met3 and met4 stayed nearly empty (about
   1,600 to 1,960 CPU-seconds at 16 columns). Tried by hand: one pin access with one
   access point per pin, reused by the router, and global-routing adjustments of 0.7
   on met1 and 0.5 on met2, brought 16 columns to 500 to 610 CPU-seconds with zero
   violations and +1.56 ns of setup slack. Timing-driven placement is worth about
   1.1 ns of setup slack at 16 columns and stays on. These settings are not in
   ``flow/`` yet, because the CI run of this version went without them.

ABC stalled in CI
   In the CI run of a clean clone (empty environment, no TERM), the flow's 16-column
   synthesis stalled in ABC after extracting the gate netlist, while the 1-column run
   before it had finished. The same flow had run to the end under an empty
   environment by hand, but with its work folder under a short path. The flow script
   now sets TERM, and one run of the 16-column flow by hand under an empty
   environment, with a work folder as deep as CI's, then finished with no
   violations and 1.46 ns of setup slack. The CI run of 7733137 then finished the
   flow with no violations, +1.427 ns of setup slack and +0.104 ns of hold slack.
