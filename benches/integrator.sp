* tyrlux_integrator auto-zero, one frame of known charge and common-mode hold

.include $ROOT/netlist/tyrlux_integrator.spice

.include $ROOT/benches/integrator_circuit.spice

.control
set num_threads=1
save out_p out_n sum_e sum_l vocm vref i(vdda) xint.gate_p xint.gate_n
tran 0.1n 4.35u 0 0.1n
let cm = (v(out_p) + v(out_n))/2 - v(vocm)
let dif = v(out_p) - v(out_n)
let sdif = v(sum_e) - v(sum_l)
let cmerr = abs(cm)

* common-mode settling after release, in clock cycles: the last time within az that the error
* exceeds 10 mV. Taken from the vectors, since a meas that never crosses would void the run.
let az_window = (time gt 200n) * (time lt 2.04u)
let t_over = time * (cmerr gt 0.01) * az_window
let t_cm_last = vecmax(t_over)
let cm_settle_cycles = (t_cm_last - 200n)/10n
echo "cm_settle_cycles = $&cm_settle_cycles"
meas tran cm_end_az find cm at=2.04u
let cm_az_mv = abs(cm_end_az)*1000
echo "cm_error_mv = $&cm_az_mv"

* after az
meas tran d0 find dif at=2.09u
meas tran c0 find cm at=2.09u

* frame result
meas tran d1 find dif at=4.094u
meas tran c1 find cm at=4.094u
let step_v = d1 - d0
let gain_error_pct = abs(step_v/(40*20f/1.2p) - 1)*100
let cm_drift_mv = abs(c1 - c0)*1e3
echo "step_v = $&step_v"
echo "gain_error_pct = $&gain_error_pct"
echo "cm_drift_mv = $&cm_drift_mv"

* cm_drift_mv is taken against vocm, so split it into the outputs' own drift and vocm's
let cm_abs = (v(out_p) + v(out_n))/2
meas tran a0 find cm_abs at=2.09u
meas tran a1 find cm_abs at=4.094u
meas tran m0 find v(vocm) at=2.09u
meas tran m1 find v(vocm) at=4.094u
let out_cm_drift_mv = abs(a1 - a0)*1e3
let vocm_drift_mv = abs(m1 - m0)*1e3
echo "out_cm_drift_mv = $&out_cm_drift_mv"
echo "vocm_drift_mv = $&vocm_drift_mv"

* input common mode during the frame
let scm = (v(sum_e) + v(sum_l))/2 - v(vref)
let gcm = (v(xint.gate_p) + v(xint.gate_n))/2 - v(vocm)
meas tran sum_cm_low min scm from=2.09u to=4.094u
meas tran gate_cm_low min gcm from=2.09u to=4.094u
meas tran gate_cm_high max gcm from=2.09u to=4.094u
let sum_cm_droop_mv = abs(sum_cm_low)*1e3
echo "sum_cm_droop_mv = $&sum_cm_droop_mv"

* supply current
meas tran ipdn avg i(vdda) from=100n to=200n
meas tran iact avg i(vdda) from=2.15u to=4.05u
let pdn_current_na = abs(ipdn)*1e9
let supply_current_ua = abs(iact)*1e6
echo "pdn_current_na = $&pdn_current_na"
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
