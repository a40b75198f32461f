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

Every figure below comes from the schematic netlists (with estimated wire loads) in
ngspice, from one whole run of `signoff run signoff/tyrlux.toml` on this revision (the
CI run of a clean clone); nothing is drawn or extracted yet, and the real-number model is
not built. "Worst" is the worst corner or mismatch sample. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| Lifetime error at 3 ns, 20 fC, calibrated at 1 and 5 ns (lifetime_transistors) | at most 300 ps | 25 ps (tt) | met |
| Lifetime error at 3 ns, 10 fC, same calibration (lifetime_transistors_10fc) | at most 300 ps | 17 ps (tt) | met |
| Uncalibrated centroid error, 3 ns, 20 fC (channel_centroid) | within 1 ns | +0.68 ns (ff_hot); +0.64 ns at tt, +0.58 ns at ss_cold | met |
| Active power (active_power) | at most 600 uW | 408 uW (tt) | met |
| OTA DC gain over the output range (ota_dc_gain) | at least 60 dB | 65.2 dB (ss_cold) | met |
| Integrating-loop phase margin with Cpd (loop_phase_margin) | at least 60 deg | 79.8 deg (ss_cold) | met |
| CMFB loop phase margin (cmfb_phase_margin) | at least 45 deg | 65.6 deg (ss_cold) | met |
| Comparator residual offset after trim, 10 samples (comparator_offset_trimmed) | at most 1.5 mV | 0.97 mV (ff_hot) | met |
| Comparator offset before trim (reported) | | 7.28 mV (30 samples) | reported |
| Comparator drift with the 27 C code held (reported) | | 1.69 mV (30 samples) | reported |
| Comparator input noise, .noise estimate (reported) | | 1225 uV (ss_cold) | reported |
| Bias after a slow supply ramp (bias_startup) | within 2 % | below 1e-5 % (all) | met |
| Ready after release (wakeup_ready) | at most 2 us | 1.795 us (all) | met |
| Bias at ready (wakeup_bias) | within 2 % | 0.001 % (ff_hot) | met |
| Output common mode at ready (wakeup_common_mode) | within 10 mV | 2.53 mV (tt) | met |
| Power-down current, ff_hot (powerdown_current) | at most 200 nA | 170 nA | met |
| Power-down current, stretch | 50 nA | 170 nA | not met, reported |
| Lifetime error over corners, both intensities (model) | 300 ps | | not built, pending |
| Model against transistors (model_agreement) | 2 LSB | | not built, pending |
| Logic bench, reset test and flow rows | | | not built, pending |

The project's own rows, from the block budgets and the design review:

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| Share of the window light in the taps (frontend_light_share) | at least 99 % | 99.83 % (ss_cold) | met |
| Front-end centroid error, 3 ns, 20 fC (frontend_centroid) | within 1 ns | +0.64 ns (tt) | met |
| Front-end centroid at 10 fC against 20 fC (reported) | | 19 ps (ss_cold) | reported |
| Common-mode hold phase margin with Cpd (hold_phase_margin) | at least 60 deg | 103 deg (ss_cold) | met |
| Common-mode hold at ready (wakeup_hold) | 1 mV | 0.03 mV (ss_cold) | met |
| Run-down current at ready (wakeup_rundown) | 2 % | 1.99 % (ss_cold) | met |
| Dark charge a period, total frame, worse of real and 0.1 mV forced (R1) | 0.03 fC | 0.025 fC (tt) | met |
| Dark charge a period, difference frame, worse of real and 0.1 mV forced (R1) | 0.03 fC | 0.051 fC forced, 0.015 fC real (tt) | not met, pending |
| Dark conversion codes against the latency, 2 samples at tt (R2) | 0.5 LSB | 1.5 LSB (codes 2 and 3, sample 1, comparator untrimmed) | not met, pending |
| iref pin outside the rails in power-down (R5) | 0 mV | 0 mV (ff_hot) | met |
| Taps injection a period, summing nodes held | 0.03 fC | 0.013 fC (ss_cold) | met |
| Taps break-before-make gap, every handover | positive | 311 ps (ff_hot) | met |
| Equalize leak, 50 uV across for 10 ns | 0.01 fC | 0.0088 fC (ff_hot) | met |
| Run-down current, total frame | 190 to 210 nA | 203.4 nA (ff_hot) | met |
| Run-down ratio against 0.6 | 0.5 % | 0.0001 % (ff_hot) | met |
| Run-down ratio, 5 mismatch samples | 0.5 % | 1.87 % (tt) | not met, pending |
| Run-down compliance, 0.45 to 0.85 V | 0.5 % | 0.04 % (ff_hot) | met |
| Summing-node difference after auto-zero | 50 uV | below 1e-5 uV, no mismatch | met |
| Output difference after auto-zero | 0.5 mV | below 1 nV, no mismatch | met |
| Output common-mode drift over a frame | 2 mV | 0.097 mV (ss_cold) | met |
| Comparator decision at 1 mV, 10 samples | 4 ns | 3.19 ns (ss_cold) | met |
| Comparator trim step, 10 samples | 1.5 mV | 1.94 mV (ff_hot) | not met, pending |
| Comparator trim range, 10 samples | at least 25 mV | 26.8 mV (ss_cold) | met |
| Bias settling after release | 1.3 us | 0.92 us (ss_cold) | met |
| Bias cell current | 40 uA | 47.5 uA (ff_hot) | not met, pending |
| Bias cell power-down current, ff_hot | 5 nA | 0.17 nA | met |

Two CI runs of clean clones of this revision (`make test`, eight cores) gave the same
figures and took 17.4 and 25.5 minutes, 115 and 136 CPU-minutes; the CPU time moves by
up to a third with the load on the machine. One whole conversion at typical (11.5 us of simulated time
from power-down, `make conversion` alone on the machine) took 4.8 CPU-minutes.

## Running it

The sign-off tool `signoff` must be on the path, with ngspice 45 (built with XSPICE and
the Icarus cosimulation shim), xschem, Icarus Verilog and the SKY130 PDK under
`$PDK_ROOT`. The Python scripts need NumPy and pytest. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means every failure
is on the pending list in `signoff/pending`.

One conversion at typical (3 ns, 20 fC), printing the codes, the centroid and its error,
and the uncalibrated lifetime (the centroid less the 7.5 ns centroid of the instrument
response):

    make conversion

The tests: the logic's sequence test in Icarus, the Python tests, then `signoff run` on
every configuration in `signoff/`:

    make test

`.ci/run` prints the wall and CPU time of `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `netlist/` | Hand-written SPICE levels above the cells, and the logic's cosimulation wrapper |
| `rtl/` | Conversion control in SystemVerilog, and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one deck a bench |
| `tyrlux/` | Python: reference centroid, stimulus writer, waveform reader, code conversion, command benches |
| `tests/` | pytest tests, the Icarus sequence test, and test inputs in `tests/cases/` |
| `tools/wireload.py` | Estimated wire loads added to every schematic netlist |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and the common-mode hold |

Schematic netlists get estimated wire loads by one rule: every net inside a cell that is
not a supply carries 0.5 fF to vssa for each device terminal on it (a 5 um run of metal 1
at about 0.1 fF/um), and at least 1 fF.
