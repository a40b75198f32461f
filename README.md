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

![Comparator layout](doc/comparator_layout.png)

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

## Pins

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

## Results

The table is the `spec/table.md` that `signoff run signoff/tyrlux.toml` wrote in the CI
run of a clean clone of commit 76fe363 (`.ci/run`, eight cores). Every bench that uses
the comparator simulates its extracted layout (the comparator benches, the channel,
lifetime, dark-conversion and front-end benches); the other blocks are schematic netlists
with estimated wire loads, which is what "on the schematic" means here. The real-number
model, the logic bench and the flow are not built yet. "Where" is the worst corner or
mismatch sample. Rows that miss stand in `signoff/pending` with their reasons and, for
`comparator_trim_range`, `rundown_ratio_mismatch` and `dark_charge_difference_frame`,
three recorded attempts in `doc/design_notes.rst`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lifetime error at 2, 3 and 4 ns, 10 and 20 fC, calibrated at 1 and 5 ns and 20 fC at that corner (model) | at most 300 |  | ps |  |  |  | not measured |
| Lifetime error, stretch goal (model) | at most 150 |  | ps |  |  |  | not measured (stretch) |
| Difference-code steps against lifetime over 1 to 5 ns, both intensities (model) | at most 0 |  |  |  |  |  | not measured |
| Model against transistors, difference code at 3 ns and 20 fC (model and schematic) | at most 2 |  | LSB |  |  |  | not measured |
| Lifetime error at 3 ns and 20 fC, calibrated by conversions at 1 and 5 ns (transistors) | at most 300 | 56.318 | ps | tt | 56.318 | 56.318 | met on the schematic |
| Uncalibrated centroid error of one whole-channel conversion at 3 ns and 20 fC (transistors) | at least -1, at most 1 | 0.70451 | ns | tt | 0.59922 | 0.70451 | met on the schematic |
| Active analog power during a conversion (transistors) | at most 600 | 386.88 | uW | tt | 386.88 | 386.88 | met on the schematic |
| OTA DC gain, least over the integrator output range (transistors) | at least 60 | 66.447 | dB | ss_cold | 66.447 | 69.392 | met on the schematic |
| Phase margin of the integrating loop with the photodiode capacitance (transistors) | at least 60 | 79.89 | deg | ss_cold | 79.89 | 81.621 | met on the schematic |
| Phase margin of the common-mode feedback loop (transistors) | at least 45 | 66.058 | deg | ss_cold | 66.058 | 89.019 | met on the schematic |
| Comparator residual offset after trim, code chosen at that corner, fixed-seed mismatch (transistors) | at most 1.5 | 0.65625 | mV | ff_hot sample 4 | 0.03125 | 0.65625 | met |
| Comparator offset before trim, reported (transistors) | no limit | 3.2188 | mV | tt sample 1 | 0.03125 | 6.6562 | measured (stretch) |
| Comparator offset drift over 0 to 70 C and 1.62 to 1.98 V with the code chosen at 27 C and 1.8 V held, reported (transistors) | no limit | 0.625 | mV | tt sample 1 | 0.125 | 1.3125 | measured (stretch) |
| Comparator input-referred noise, an estimate from .noise, reported (transistors) | no limit | 710.44 | uV | tt | 548.47 | 1149.6 | measured (stretch) |
| Beta-multiplier current after a slow supply ramp from an all-zero state, against its running state (transistors) | at most 2 | 4.1069e-05 | % | tt | 5.0047e-06 | 4.1069e-05 | met on the schematic |
| Ready after power-down release (transistors and logic) | at most 2 | 1.7952 | us | tt | 1.7952 | 1.7952 | met on the schematic |
| Bias current at ready against its final value (transistors) | at most 2 | 0.0022808 | % | ff_hot | 0.001358 | 0.0022808 | met on the schematic |
| Integrator output common mode at ready against its final value (transistors) | at most 10 | 0.6741 | mV | tt | 0.4933 | 0.6741 | met on the schematic |
| Analog supply current in power-down (transistors) | at most 200 | 173.56 | nA | ff_hot | 173.56 | 173.56 | met on the schematic |
| Analog supply current in power-down, stretch goal (transistors) | at most 50 | 173.56 | nA | ff_hot | 173.56 | 173.56 | missed on the schematic (stretch) |
| Failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| Detailed-route violations of the control logic (OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| Antenna violations of the control logic (OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the control logic at the slow and fast corners, 5% derate (OpenROAD flow) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the control logic at the slow and fast corners, 5% derate (OpenROAD flow) | at least 0 |  | ns |  |  |  | not measured |
| Both codes of a dark conversion against the counting latency, fixed-seed mismatch (transistors and logic) | at most 0.5 | 0.5 | LSB | tt sample 1 | 0.5 | 0.5 | met on the schematic |
| Constant charge a period in a dark total frame, worse of the real summing-node difference and 0.1 mV forced (transistors) | at most 0.03 | 0.027413 | fC | ss_cold | 0.022194 | 0.027413 | met on the schematic |
| Constant charge a period in a dark difference frame, worse of the real summing-node difference and 0.1 mV forced (transistors) | at most 0.03 | 0.055757 | fC | ff_hot | 0.049545 | 0.055757 | missed on the schematic |
| Share of the window light carried by the taps beyond the dark frames' switch charge, worse frame of 10 and 20 fC (transistors) | at least 99 | 99.705 | % | ss_cold | 99.705 | 99.92 | met on the schematic |
| Uncalibrated front-end centroid error of one total and one difference frame at 3 ns and 20 fC (transistors) | at least -1, at most 1 | 0.64431 | ns | tt | 0.58672 | 0.64431 | met on the schematic |
| Front-end centroid at 10 fC against 20 fC, the part that a calibration at 20 fC leaves (transistors) | no limit | 4.2853 | ps | tt | 0.96954 | 26.258 | measured on the schematic (stretch) |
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

The drawn comparator's own configuration (`signoff run signoff/tyrlux_comparator.toml`,
same CI run) passes DRC, LVS and its planted layout fault, and its row:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator offset at trim code 0 without mismatch (extracted) | at most 2 | 0.68359 | mV | ff_hot | 0.30078 | 0.68359 | met |

The CI run took 28.9 minutes of wall time and 164 CPU-minutes, above the aim of
150 CPU-minutes and within the 200-minute limit. `tools/benchtime.py` printed the time
of each bench (benches under 20 CPU-seconds left out):

| Bench | Wall (s) | CPU (s) |
|---|---|---|
| tyrlux:frontend | 951.4 | 2615.9 |
| tyrlux:lifetime | 623.6 | 1486.0 |
| tyrlux:comparator | 653.7 | 1470.0 |
| tyrlux:channel | 641.2 | 1116.4 |
| tyrlux:darkconversion | 1069.4 | 1057.9 |
| tyrlux:wakeup | 518.7 | 683.1 |
| tyrlux:integrator | 184.4 | 292.0 |
| tyrlux:taps | 209.1 | 271.6 |
| tyrlux:integrator_az | 188.5 | 271.6 |
| tyrlux:powerdown | 493.9 | 229.5 |
| tyrlux:rundown | 96.0 | 87.3 |
| tyrlux:rundown_wakeup | 68.3 | 83.7 |
| tyrlux:taps_eq | 46.6 | 32.7 |
| tyrlux:faults | 12.2 | 29.8 |
| tyrlux:comparator_noise | 28.1 | 28.4 |
| other | 1732.0 | 27.5 |

One whole conversion at typical (`make conversion`) is one of the three `channel`
runs, about six CPU-minutes under the load of a full CI run.

## Running it

The sign-off tool `signoff` must be on the path, with ngspice 45 (built with XSPICE and
the Icarus cosimulation shim), xschem, Icarus Verilog, Magic, Netgen, KLayout and the
SKY130 PDK under `$PDK_ROOT`. The Python scripts need NumPy and pytest. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means every failure
is on the pending list in `signoff/pending`.

One conversion at typical (3 ns, 20 fC), printing the codes, the centroid and its error,
and the uncalibrated lifetime (the centroid less the 7.5 ns centroid of the instrument
response):

    make conversion

The tests: the logic's sequence test in Icarus, the Python tests, then `signoff run` on
every configuration in `signoff/`:

    make test

`.ci/run` runs `make test` under `tools/benchtime.py`, which prints the wall and CPU time
of every bench and of the whole run. The CPU time of a bench is sampled from the process
table every half second, so short processes are missed and the figures are a little low;
the whole run's CPU time is the kernel's exact count.

The crossed corners (slow and hot, fast and cold at low supply, passives against
transistors, skewed processes) are not part of CI. They run the short block benches with
their rows:

    signoff run tools/crossed_corners.toml

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `netlist/` | Hand-written SPICE levels above the cells, and the logic's cosimulation wrapper |
| `rtl/` | Conversion control in SystemVerilog, and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one deck a bench |
| `tyrlux/` | Python: reference centroid, stimulus writer, waveform reader, code conversion, command benches |
| `tests/` | pytest tests, the Icarus sequence test, and test inputs in `tests/cases/` |
| `layout/` | The comparator's Magic layout script |
| `tools/wireload.py` | Estimated wire loads added to every schematic netlist |
| `tools/benchtime.py` | Wall and CPU time of each bench in a run |
| `tools/crossed_corners.toml` | Sign-off configuration of the crossed corners, run by hand |
| `signoff/` | Sign-off configurations (channel, drawn comparator), the locked limits and the pending list |
| `tests/faults/` | Planted faults, applied by `signoff run` to a copy |
| `doc/` | Design review, design notes, the common-mode hold and the layout picture |

Schematic netlists get estimated wire loads by one rule: every net inside a cell that is
not a supply carries 0.5 fF to vssa for each device terminal on it (a 5 um run of metal 1
at about 0.1 fF/um), and at least 1 fF.
