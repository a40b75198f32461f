# Tyrlux

Tyrlux is a single-channel fluorescence-lifetime readout macro on SKY130 for a wearable
oxygen-sensing patch. It measures the mean arrival time (the centroid) of a repeated
fluorescence pulse by the center-of-mass method, in two frames of 40 excitation pulses,
and returns two 8-bit codes. A two-point calibration turns their ratio into a lifetime,
which must stay within 300 ps of the truth from 1 to 5 ns.

## How it works

Each frame has 40 excitation periods of 50 ns (five cycles of the 100 MHz clock). In
period k the photocurrent goes to the early tap from 0 ns to a boundary at k + 0.5 ns and
to the late tap from there to 40 ns. From 40 to 50 ns the drain phase parks the
photodiode on both summing nodes through a pair of weak equalize switches, at their held
common mode, and outside frames the drain switch holds it at vref. Summed over the difference frame, early minus late charge is 40 Q (20 ns - tc) / 20 ns
for a pulse of charge Q and centroid tc, whatever the pulse shape. The total frame sends
the whole window to the early tap and gives 40 Q.

A fully differential integrator collects both taps. After each frame a run-down source
discharges it at a fixed rate in a slot of exactly 256 cycles, and a StrongARM comparator
stops the count at the zero crossing. The total frame runs down with 5 units of 40 nA a
side and the difference frame with 3, so

    tc = 20 ns - 12 ns * (code_diff - 1.5) / (code_total - 1.5)

where 1.5 is the counting latency: the count rounds the crossing up and stops one cycle
after the first decision past zero. The lifetime is a * ratio + b, with a and b from
conversions at 1 and 5 ns.

The photodiode capacitance is what limits the scheme, so four measures keep the
photodiode and the integrator still.

* A held input common mode. The photocurrent leaves one summing node at a time, so half
  of it is common mode, which the differential loop does not see. The common-mode hold
  cell senses the two summing nodes through two small capacitors, and an auto-zeroed
  cascode common-source stage pushes equal charge back into both through two 1 pF
  capacitors. No DC path joins it to the summing nodes, so it adds no standing current
  and no conductance between them. Without it the photodiode followed the common mode
  and supplied 10 to 20 % of the light from its own capacitance
  (``doc/common_mode_hold.rst``).
* The photodiode parked at that level. Between windows the equalize pair keeps the
  photodiode at the summing nodes' own level, so it starts every window where the nodes
  are, and whatever it carries between them is common mode.
* Auto-zeroed summing nodes. Auto-zero capacitors of 3 pF between the summing nodes and
  the OTA store the offset while the outputs of the integrating capacitors sit at vocm,
  so every frame starts from zero with both summing nodes at one potential.
* A quiet frame. No clocked element touches the integrator during a frame. The CMFB
  refreshes and the comparator fires only outside frames.

The boundary pin reaches the tap switches through four gates (the select NOR, the
request NOR, the break-before-make NAND and the switch driver), so the early tap opens
0.33 to 0.80 ns after the pin over the corners (`taps`, schematic, CI run). That delay is kept on purpose: it offsets
most of the front end's own lag (the tap switch resistance times the photodiode
capacitance, and the summing-node difference that the photodiode carries across at the
boundary), which is 1.1 to 1.4 ns in a short two-frame prototype deck (schematic). A calibration removes what is left, and the
uncalibrated centroid stays within 1 ns at every corner.

```
              boundary                                     iref
                 |                                           |
 pd --+--[ taps: early | late | drain ]==sum_e/sum_l==[ integrator ]==out_p/out_n==[ comparator + trim ]--cmp--+
      |          ^ win eq diff     ^ vref              ^ az   ^ CMFB (clk, cmfb_en)      ^ clk, cmp_en       |
    C_pd         |                                     |                                                     v
                 +---------------------- [ control logic (SystemVerilog) ] <------------ clk  start  pwr_dn
                                          az win eq diff rd_en rd_diff cmfb_en cmp_en  excite ready busy done codes
                                          |
                                 [ run-down source ] --> sum_e (PMOS, sourcing), sum_l (NMOS, sinking)
 [ beta-multiplier bias, start-up, power-down ] --> OTA, CMFB, common-mode hold, vref, vocm
 [ common-mode hold ] <==> sum_e/sum_l (capacitive sense and push, auto-zeroed with az)
```

A conversion is auto-zero (9 cycles from the accepted start), the total frame (200
cycles), its run-down slot (256), auto-zero (8), the difference frame (200) and its slot
(256): 930 cycles, 9.3 us, whatever the codes. The first excitation period starts 9
cycles and the second frame 473 cycles after the accepted start edge. Ready rises 180
cycles after power-down is released.

## Signals

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V |
| vddd, vssd | supply | Logic supply, same range |
| pd | analog | Photodiode cathode (n-well); the anode is the substrate |
| iref | analog in | 1.0 uA reference current into the pin; shunted to vssa in power-down |
| clk | in | 100 MHz clock |
| boundary | in | High from the drain phase of the previous period until k + 0.5 ns |
| pwr_dn | in | Power-down, active high; also resets the logic |
| start | in | Conversion request; a rising edge counts only while ready and idle |
| trim_p[4:0], trim_n[4:0] | in | Comparator trim, binary weighted, one side each |
| ready | out | High 180 cycles after pwr_dn falls |
| excite | out | Excitation trigger, high in the first cycle of every period of a frame |
| busy, done | out | Conversion running; codes valid until the next accepted start |
| code_total[7:0], code_diff[7:0], overflow | out | Results; a count that reaches 255 sets overflow |

The start input passes a two-flop synchronizer, so the accepted edge is the second rising
clock edge after the one that first samples start high, and busy rises on it.

## Key parameters

Worst over the corners (and mismatch samples) in the CI run of a clean clone of commit 7733137 (`.ci/run`, eight cores). The OTA gain and loop rows are the worst over 0 and 70 C and 1.62 and 1.98 V at each process corner.

| Parameter | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Lifetime error, 2 to 4 ns, both intensities (model) | max 300 | 113 | ps | tt |
| Model against transistors, code_diff at 3 ns, 20 fC | max 2 | 2 | LSB | ss_cold |
| Lifetime error at 3 ns, 20 fC (transistors, tt) | max 300 | 56.32 | ps | tt |
| Uncalibrated centroid error, 3 ns, 20 fC (transistors) | min -1, max 1 | 0.7045 | ns | tt |
| Active power (transistors, tt) | max 600 | 386.9 | uW | tt |
| Power-down current (transistors, ff_hot) | max 200 | 173.6 | nA | ff_hot |
| Ready after release (transistors and logic) | max 2 | 1.795 | us | tt |
| Comparator offset after trim, 10 samples (extracted) | max 1.5 | 0.6562 | mV | ff_hot sample 4 |
| OTA DC gain over -0.1 to 0.7 V differential (transistors), missed | min 60 | 57.46 | dB | ff_hot, 70 C, 1.62 V |
| Integrating loop phase margin (transistors) | min 60 | 79.89 | deg | ss_cold, 0 C, 1.62 V |
| Lifetime error, sixteen model columns (model) | max 300 | 141 | ps | ss_cold |

## Real-number model

`model/tyrlux_channel.sv` describes one channel in real numbers, one excitation period
at a time, and runs in Icarus with the control logic in the loop. The integrator is one
real number, the differential charge at the summing nodes. Each period of a frame adds
the light that the taps steer, split at the boundary k + 0.5 ns plus the front end's
delay and scaled by its share, and the fixed charge a period. Each run-down cycle
takes one LSB, (I_p + I_n) x 10 ns, with the run-down's switch charge on the first
cycle. The comparator compares the output, the charge over the feedback capacitance
reduced by the OTA's finite loop gain, with its residual offset after trim, and its
decision reaches the control one cycle later.

| Parameter | Block bench that gives it |
|---|---|
| OTA gain and input offset | `ota.sp` |
| Front-end share, boundary delay and fixed charge a period, both frames | one run of `frontend.sp`: a dark pair of total and difference frames, then a pair at 3 ns and 20 fC |
| Run-down currents of both frames and their switch charge | `rundown.sp` |
| Comparator offset after its trim search, and its delay | `comparator.sp`, searching at the corner |

The command bench `channel` runs those benches at the corner and, beside them, one
whole-channel conversion on transistors at 3 ns and 20 fC, so the blocks are
characterised once a corner. It writes the parameters to `model.params` in its run
folder, runs the model from 1 to 5 ns in steps of 0.1 ns at 10 and 20 fC, calibrates
at 1 and 5 ns and 20 fC, and prints the worst lifetime error at 2, 3 and 4 ns and the
number of steps where code_diff rises with lifetime. It also runs the model of sixteen
columns and the cases of review R6 (run-down scale 0.9 to 1.1 with ideal blocks, and
9.5 to 10.5 fC). From the conversion it prints the codes, the uncalibrated centroid,
the active power and ready, and the model's codes at the same point beside them
(`code_diff_lsb`, `code_total_diff_lsb`). A second front-end run (a dark pair with
0.1 mV forced between the summing nodes, and a pair at 10 fC) gives the front end's
own figures, printed as `frontend_*`: light share, centroid and constant charge a
period. A figure that the README or the datasheet takes from this bench says whether
it comes from the model or from the transistors. The bench `rundown_model` runs only
the run-down bench, and the model with every other block ideal over a run-down scale
of 0.9 to 1.1 (review R6); it is short, so a planted run-down fault is judged thererun-down fault is judged there.

## Control logic

`rtl/tyrlux_control.sv` is one module with a parameter `COLUMNS`. A single wake
counter raises ready 180 cycles after power-down release, and one start detector
accepts a start. Each column then has its own sequencer and 8-bit counter, built in a
generate loop, and drives its own control lines. At one column it is the single
channel's control, cycle for cycle. The enables of the comparator and CMFB clocks move
on the falling edge, while clk is low, from a look-ahead decoded on the rising edge.

| Check | Command bench | What it runs |
|---|---|---|
| Closed-loop bench | `logic` | The control in Icarus driving the channel model, at 1 and 16 columns: sequence, ready, start edges 1 to 3 cycles wide, during a conversion and before ready, codes against the model's own count over a sweep of lifetime and intensity, overflow, done. Prints `failures`. |
| Reset test | `reset` | From power-down with every register unknown, through release and whole conversions, at 1 and 16 columns. Prints `unknown_outputs`. |
| Flow | `flow` | The kit's stock OpenROAD flow on sky130hd (`flow/`), routed at 1 and 16 columns, timed at the slow and fast corners with a 5 % derate on the routed parasitics. Prints route and antenna violations and the worst setup and hold slack. |

## Sixteen-column array

`netlist/tyrlux_array16.spice` places sixteen channels under one bias core and one
run-down reference (the iref pin). Each column keeps its own photodiode, taps,
common-mode hold, integrator, comparator with its trim pins, and its own run-down
cell. The shared parts hand each column currents rather than gate lines, and each
column rebuilds its bias lines, vref and vocm locally with the single channel's
devices, because a shared gate line under sixteen columns' devices cannot settle
before ready (review A1 and A2 in `doc/design_review.rst`). The single channel's
cells are used unchanged. `doc/array.rst` describes the array, its pins and its
benches.

The array is judged in CI by short benches of its shared parts under all sixteen
columns' loads (`array_reference`: run-down spread between columns with fixed-seed
mismatch, wake-up of every column's references, vref droop; `array_power`: the
array's active power), and by the model of sixteen columns in the `channel` bench
(each column calibrated on its own, over 1 to 5 ns and both intensities). No
conversion of sixteen columns on transistors runs anywhere, since one would take
hours. A conversion of two columns sharing bias and reference on transistors
(`make array2`, tt, schematic with the extracted comparators, by hand) read:

| Column | Lifetime | code_total | code_diff | overflow |
|---|---|---|---|---|
| 0 | 2 ns, 20 fC | 198 | 163 | 0 |
| 1 | 4 ns, 20 fC | 199 | 131 | 0 |

It took 919 CPU-seconds, and the array drew 850 uW for its two columns and shared parts
during the conversion.

## Drawn comparator

The comparator and its two trim arrays are drawn by a short Magic script,
`layout/tyrlux_comparator.tcl` (`make layout`). The input pair sits in one ABBA row with a
dummy at each end and the tail in the middle, the latch halves are mirrored about one
axis, rp and rn run as mirror images of equal length, and each trim bit is one
multi-finger MOS capacitor of 1, 2, 4, 8 or 16 units. The block is 27.9 um by 30.4 um
(848 um2, from the extraction in the CI run).
`signoff/tyrlux_comparator.toml` checks its DRC (KLayout and Magic), its LVS and its
extracted systematic offset at every corner, and the channel's benches simulate the
extracted comparator.

![Comparator layout](doc/plots/comparator_layout.png)

## Results

The table is the `spec/table.md` that `signoff run signoff/tyrlux.toml` wrote in the CI run of a clean clone of commit 7733137 (`.ci/run`, eight cores), which ended with SIGNOFF OPEN for the channel and SIGNOFF PASS for the drawn comparator. Every bench that uses the comparator simulates its extracted layout (the comparator benches and the channel, lifetime and dark-conversion benches); the other blocks are schematic netlists with estimated wire loads, which is what "on the schematic" means here, and rows whose about ends in "(model)" come from the real-number model with that corner's block parameters. "Where" is the worst corner or mismatch sample, with the temperature and supply of rows that run over the whole range. The OTA row's about names its range here; the locked row says "over the integrator output range", and the bench sweeps -0.1 to 0.7 V differential. Rows that miss stand in `signoff/pending` with their reasons and, for `comparator_trim_range`, `rundown_ratio_mismatch` and `dark_charge_difference_frame`, three recorded attempts in `doc/design_notes.rst`. `ota_dc_gain` misses at 70 C and 1.62 V at every process corner and is not mended yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lifetime error at 2, 3 and 4 ns, 10 and 20 fC, calibrated at 1 and 5 ns and 20 fC at that corner (model) | at most 300 | 112.99 | ps | tt | 85.427 | 112.99 | met on the schematic |
| Lifetime error, stretch goal (model) | at most 150 | 112.99 | ps | tt | 85.427 | 112.99 | met on the schematic (stretch) |
| Difference-code steps against lifetime over 1 to 5 ns, both intensities (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model against transistors, difference code at 3 ns and 20 fC (model and schematic) | at most 2 | 2 | LSB | ss_cold | 0 | 2 | met on the schematic |
| Lifetime error at 3 ns and 20 fC, calibrated by conversions at 1 and 5 ns (transistors) | at most 300 | 56.318 | ps | tt | 56.318 | 56.318 | met on the schematic |
| Uncalibrated centroid error of one whole-channel conversion at 3 ns and 20 fC (transistors) | at least -1, at most 1 | 0.70451 | ns | tt | 0.59922 | 0.70451 | met on the schematic |
| Active analog power during a conversion (transistors) | at most 600 | 386.88 | uW | tt | 386.88 | 386.88 | met on the schematic |
| OTA DC gain, least over -0.1 to 0.7 V differential (transistors) | at least 60 | 57.457 | dB | ff_hot temp=70 vdd=1.62 | 57.457 | 71.746 | missed on the schematic |
| Phase margin of the integrating loop with the photodiode capacitance (transistors) | at least 60 | 79.89 | deg | ss_cold temp=0 vdd=1.62 | 79.89 | 82.268 | met on the schematic |
| Phase margin of the common-mode feedback loop (transistors) | at least 45 | 66.058 | deg | ss_cold temp=0 vdd=1.62 | 66.058 | 89.838 | met on the schematic |
| Comparator residual offset after trim, code chosen at that corner, fixed-seed mismatch (transistors) | at most 1.5 | 0.65625 | mV | ff_hot sample 4 | 0.03125 | 0.65625 | met |
| Comparator offset before trim, reported (transistors) | no limit | 3.2188 | mV | tt sample 1 | 0.03125 | 6.6562 | measured (stretch) |
| Comparator offset drift over 0 to 70 C and 1.62 to 1.98 V with the code chosen at 27 C and 1.8 V held, reported (transistors) | no limit | 0.59375 | mV | tt sample 1 | 0.15625 | 1.3438 | measured (stretch) |
| Comparator input-referred noise, an estimate from .noise, reported (transistors) | no limit | 710.44 | uV | tt | 548.47 | 1149.6 | measured (stretch) |
| Beta-multiplier current after a slow supply ramp from an all-zero state, against its running state (transistors) | at most 2 | 4.1069e-05 | % | tt | 5.0047e-06 | 4.1069e-05 | met on the schematic |
| Ready after power-down release (transistors and logic) | at most 2 | 1.7952 | us | tt | 1.7952 | 1.7952 | met on the schematic |
| Bias current at ready against its final value (transistors) | at most 2 | 0.0022808 | % | ff_hot | 0.001358 | 0.0022808 | met on the schematic |
| Integrator output common mode at ready against its final value (transistors) | at most 10 | 0.6741 | mV | tt | 0.4933 | 0.6741 | met on the schematic |
| Analog supply current in power-down (transistors) | at most 200 | 173.56 | nA | ff_hot | 173.56 | 173.56 | met on the schematic |
| Analog supply current in power-down, stretch goal (transistors) | at most 50 | 173.56 | nA | ff_hot | 173.56 | 173.56 | missed on the schematic (stretch) |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Detailed-route violations of the control logic (OpenROAD flow) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Antenna violations of the control logic (OpenROAD flow) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the control logic at the slow and fast corners, 5% derate (OpenROAD flow) | at least 0 | 1.427 | ns | tt | 1.427 | 1.427 | met |
| Worst hold slack of the control logic at the slow and fast corners, 5% derate (OpenROAD flow) | at least 0 | 0.104 | ns | tt | 0.104 | 0.104 | met |
| Both codes of a dark conversion against the counting latency, fixed-seed mismatch (transistors and logic) | at most 0.5 | 0.5 | LSB | tt sample 1 | 0.5 | 0.5 | met on the schematic |
| Constant charge a period in a dark total frame, worse of the real summing-node difference and 0.1 mV forced (transistors) | at most 0.03 | 0.02741 | fC | ss_cold | 0.022199 | 0.02741 | met on the schematic |
| Constant charge a period in a dark difference frame, worse of the real summing-node difference and 0.1 mV forced (transistors) | at most 0.03 | 0.055713 | fC | ff_hot | 0.049425 | 0.055713 | missed on the schematic |
| Share of the window light carried by the taps beyond the dark frames' switch charge, worse frame of 10 and 20 fC (transistors) | at least 99 | 99.733 | % | ss_cold | 99.733 | 99.921 | met on the schematic |
| Uncalibrated front-end centroid error of one total and one difference frame at 3 ns and 20 fC (transistors) | at least -1, at most 1 | 0.64482 | ns | tt | 0.58841 | 0.64482 | met on the schematic |
| Front-end centroid at 10 fC against 20 fC, the part that a calibration at 20 fC leaves (transistors) | no limit | 3.5609 | ps | tt | 2.3535 | 34.703 | measured on the schematic (stretch) |
| Lifetime error at 3 ns and 10 fC, calibrated by conversions at 1 and 5 ns and 20 fC; charge that does not scale with the light shows here (transistors) | at most 300 | 14.573 | ps | tt | 14.573 | 14.573 | met on the schematic |
| Phase margin of the summing-node common-mode hold with the photodiode on a tap (transistors) | at least 60 | 98.692 | deg | ff_hot | 98.692 | 102.44 | met on the schematic |
| Common-mode hold amplifier at ready, drain against gate in its auto-zero (transistors) | at most 1 | 0.0304 | mV | ss_cold | 0.0104 | 0.0304 | met on the schematic |
| How far the iref pin leaves the rails in power-down with 1 uA applied (transistors) | at most 0 | 0 | mV | ff_hot | 0 | 0 | met on the schematic |
| Run-down current at ready against its final value, worse of the PMOS and NMOS sides (transistors) | at most 2 | 1.9877 | % | ss_cold | 0.034807 | 1.9877 | met on the schematic |
| Constant differential charge injection of the taps a period, dark, worse frame (transistors) | at most 0.03 | 0.015746 | fC | ss_cold | 0.0084329 | 0.015746 | met on the schematic |
| Least gap between two switches of the tap network at any handover, the drain at frame entry and exit included (transistors) | at least 0 | 335 | ps | ff_hot | 335 | 850 | met on the schematic |
| Early tap switch open after the boundary pin, difference frame (transistors) | at most 1000 | 803 | ps | ss_cold | 325 | 803 | met on the schematic |
| Charge between the summing nodes through both equalize switches in the 10 ns between windows, 50 uV across (transistors) | at most 0.01 | 0.0087703 | fC | ff_hot | 0.0046811 | 0.0087703 | met on the schematic |
| Run-down current of the total frame, PMOS side (transistors) | at least 190, at most 210 | 203.37 | nA | ff_hot | 201.58 | 203.37 | met on the schematic |
| Difference-frame over total-frame run-down current against 0.6, over 0.5 to 0.8 V (transistors) | at most 0.5 | 0.00012388 | % | ff_hot | 1.3638e-06 | 0.00012388 | met on the schematic |
| Lifetime error at 2, 3 and 4 ns over 9.5 to 10.5 fC, calibrated at 1 and 5 ns and 20 fC at that corner (model) | no limit | 112.99 | ps | tt | 96.419 | 149.72 | measured on the schematic (stretch) |
| Lifetime error of sixteen model columns with a spread of run-down currents, each calibrated on its own, at 2, 3 and 4 ns and both intensities (model) | at most 300 | 140.96 | ps | ss_cold | 115.39 | 140.96 | met on the schematic |
| Difference-code steps against lifetime in each of sixteen model columns, both intensities (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Calibrated lifetime error of the model at 1 to 5 ns and both intensities over a run-down scale of 0.9 to 1.1, this corner's run-down and every other block ideal (model) | at most 175 | 128.91 | ps | tt | 71.343 | 128.91 | met on the schematic |
| Run-down ratio error with fixed-seed mismatch (transistors) | at most 0.5 | 0.76777 | % | tt sample 3 | 0.37913 | 0.76777 | missed on the schematic |
| Run-down current change over summing nodes from 0.45 to 0.85 V (transistors) | at most 0.5 | 0.040371 | % | ff_hot | 0.033584 | 0.040371 | met on the schematic |
| Charge of one run-down on/off pair beyond the current times the enable width, a fixed count offset (transistors) | no limit | 0.71066 | fC | tt | 0.51848 | 0.95791 | measured on the schematic (stretch) |
| Summing-node difference after auto-zero, fixed-seed mismatch (transistors) | at most 50 | 45.418 | uV | tt sample 2 | 1.5387 | 45.418 | met on the schematic |
| Output difference after auto-zero, fixed-seed mismatch (transistors) | at most 0.5 | 0.061374 | mV | tt sample 3 | 0.011833 | 0.061374 | met on the schematic |
| Output common-mode drift across a 2 us frame without CMFB refresh (transistors) | at most 2 | 1.3707 | mV | ss_cold | 0.07766 | 1.3707 | met on the schematic |
| Integrated charge against 40 x 20 fC on 1.2 pF, the share held by the photodiode included; it scales with the charge and cancels in the ratio (transistors) | no limit | 0.43079 | % | tt | 0.43079 | 12.762 | measured on the schematic (stretch) |
| Comparator decision from the clock pin at 1 mV (transistors) | at most 4 | 3.5349 | ns | ss_cold sample 1 | 1.5329 | 3.5349 | met |
| Offset step of one trim LSB (transistors) | at most 1.5 | 1.5 | mV | ff_hot sample 2 | 0.75 | 1.5 | met |
| Offset reach of the trim array, each side (transistors) | at least 25 | 22.062 | mV | ss_cold sample 1 | 22.062 | 39.062 | missed |
| Bias current, vref and vocm within 2 % after power-down release (transistors) | at most 1.3 | 0.70868 | us | ss_cold | 0.52463 | 0.70868 | met on the schematic |
| Bias cell supply current, references and the currents it sinks included (transistors) | at most 40 | 36.029 | uA | ff_hot | 26.361 | 36.029 | met on the schematic |
| Peaking of the vocm buffer's output impedance, a check of its stability (transistors) | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Bias cell supply current in power-down (transistors) | at most 5 | 0.39293 | nA | ff_hot | 0.39293 | 0.39293 | met on the schematic |
| Total-frame run-down current of sixteen columns, largest minus smallest over the mean, fixed-seed mismatch (transistors) | at most 20 | 8.2575 | % | tt sample 1 | 5.8676 | 8.2575 | met on the schematic |
| Worst column's run-down current at ready against its final value, sixteen columns on the shared reference (transistors) | at most 2 | 1.9243 | % | ss_cold | 0.056834 | 1.9243 | met on the schematic |
| Worst column's OTA bias current at ready against its final value (transistors) | at most 2 | 0.0017326 | % | ss_cold | 0.00032922 | 0.0017326 | met on the schematic |
| Worst column's vocm at ready against its final value (transistors) | at most 10 | 2.6956 | mV | ss_cold | 0.3736 | 2.6956 | met on the schematic |
| Worst column's vref at ready against its final value (transistors) | at most 10 | 4.2924 | mV | ss_cold | 0.6399 | 4.2924 | met on the schematic |
| vref of a running column while the other fifteen stop their run-downs; 0.04 mV moves at most 0.01 fC a period (transistors) | at most 0.04 | 0.0003 | mV | ff_hot | 0.0002 | 0.0003 | met on the schematic |
| Supply current of the array's shared parts in power-down (transistors) | at most 5 | 0.41805 | nA | ff_hot | 0.41805 | 0.41805 | met on the schematic |
| Array active power over a conversion, shared parts plus sixteen times one whole column (transistors) | no limit | 6578.3 | uW | tt | 4081.9 | 8862.4 | measured on the schematic (stretch) |

The drawn comparator's own configuration (`signoff run signoff/tyrlux_comparator.toml`) passed DRC, LVS, its planted layout fault and its row in the same run.

## CI time

In that CI run `make test` took 59.2 minutes of wall time and 450 CPU-minutes, against 30 minutes and 200 CPU-minutes. Both are missed. A whole conversion takes about 17 CPU-minutes on this machine (4,106 CPU-seconds for the lifetime bench's four conversions), a front-end run about as long, and CI runs fifteen of them: nine in `channel` (a conversion and two front-end runs at each corner), four in `lifetime` and two shorter dark ones in `darkconversion`. Cutting that count is open. `tools/benchtime.py` printed the time of each bench (benches under 20 CPU-seconds left out):

| Bench | Wall (s) | CPU (s) |
|---|---|---|
| tyrlux:channel | 3169.3 | 8877.0 |
| tyrlux:lifetime | 1673.0 | 4106.3 |
| tyrlux:comparator | 1297.3 | 3233.3 |
| tyrlux:flow | 1624.5 | 2960.0 |
| tyrlux:wakeup | 924.8 | 1716.1 |
| tyrlux:darkconversion | 1524.6 | 1668.4 |
| tyrlux:integrator | 321.7 | 597.2 |
| tyrlux:powerdown | 874.7 | 571.9 |
| tyrlux:array_reference | 236.1 | 570.7 |
| tyrlux:integrator_az | 313.9 | 556.6 |
| tyrlux:taps | 360.7 | 527.3 |
| tyrlux:array_power | 180.6 | 417.8 |
| tyrlux:rundown | 200.5 | 209.9 |
| tyrlux:rundown_wakeup | 130.5 | 164.4 |
| tyrlux:faults | 34.8 | 131.1 |
| tyrlux:ota | 48.6 | 94.8 |
| tyrlux:loop | 49.7 | 82.6 |
| other | 3548.5 | 81.0 |
| tyrlux:rundown_model | 60.5 | 77.5 |
| tyrlux:taps_eq | 97.8 | 74.9 |
| tyrlux:comparator_noise | 72.5 | 70.0 |
| tyrlux:logic | 38.2 | 29.0 |
| tyrlux:holdloop | 20.1 | 20.2 |

## Running it

The sign-off tool `signoff` must be on the path, with ngspice 45 (built with XSPICE and
the Icarus cosimulation shim), xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK
under `$PDK_ROOT`. The Python scripts need NumPy and pytest, and the plots Matplotlib.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN`
means every failure is on the pending list in `signoff/pending`.

One conversion at typical (3 ns, 20 fC), printing the codes, the centroid and its error,
and the uncalibrated lifetime (the centroid less the 7.5 ns centroid of the instrument
response). It is the `channel` bench, so the block characterisation and the model's
sweeps run beside the conversion and their figures are printed too:

    make conversion

The tests: the logic's sequence test in Icarus, the Python tests, then `signoff run` on
every configuration in `signoff/`:

    make test

`.ci/run` runs `make test` under `tools/benchtime.py`, which prints the wall and CPU time
of every bench and of the whole run. The CPU time of a bench is sampled from the process
table every half second, so short processes are missed and the figures are a little low;
the whole run's CPU time is the kernel's exact count.

Records that are too long for CI run by hand, and their results are kept in this
README and the datasheet:

| Command | What it runs |
|---|---|
| `make array2` | A conversion of two columns of the array on transistors, sharing bias and run-down reference, at 2 and 4 ns |
| `make trim-transfer` | The comparator's offset at every trim code at tt (extracted comparator) |
| `make flow` | The OpenROAD flow of the control logic alone, at 1 and 16 columns |
| `signoff run tools/crossed_corners.toml` | The short block benches at the crossed corners (slow and hot, fast and cold at low supply, passives against transistors, skewed processes) |
| `make plots`, `make datasheet` | The datasheet's plots and its table of characteristics, from a sign-off run and the records |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `netlist/` | Hand-written SPICE levels above the cells, and the logic's cosimulation wrapper |
| `rtl/` | Conversion control in SystemVerilog with its column-count parameter, and its d_cosim wrappers |
| `model/` | The real-number model of a channel, and its sweeps of one and sixteen columns, in SystemVerilog |
| `flow/` | The OpenROAD flow of the control logic: settings, constraints, hooks and the script that prints its figures |
| `benches/` | ngspice testbenches, one deck a bench |
| `tyrlux/` | Python: reference centroid, stimulus writer, waveform reader, code conversion, command benches (channel, lifetime, dark conversion, logic) |
| `tests/` | pytest tests, the Icarus sequence test, and test inputs in `tests/cases/` |
| `layout/` | The comparator's Magic layout script |
| `tools/wireload.py` | Estimated wire loads added to every schematic netlist |
| `tools/benchtime.py` | Wall and CPU time of each bench in a run |
| `tools/crossed_corners.toml` | Sign-off configuration of the crossed corners, run by hand |
| `tools/records.toml`, `tools/trim_transfer.py` | Records run by hand: the two-column conversion and the trim transfer |
| `tools/plots.py`, `tools/datasheet_table.py` | Generators of the datasheet's plots and of its table of characteristics |
| `signoff/` | Sign-off configurations (channel, drawn comparator), the locked limits and the pending list |
| `tests/faults/` | Planted faults, applied by `signoff run` to a copy |
| `doc/` | Datasheet, design review, design notes, the common-mode hold, the array, and the plots in `doc/plots/` |

Schematic netlists get estimated wire loads by one rule: every net inside a cell that is
not a supply carries 0.5 fF to vssa for each device terminal on it (a 5 um run of metal 1
at about 0.1 fF/um), and at least 1 fF.
