* tyrlux_integrator after auto-zero, run with mismatch samples

.include $ROOT/netlist/tyrlux_integrator.spice

.include $ROOT/benches/integrator_circuit.spice

.control
set num_threads=1
save out_p out_n sum_e sum_l
tran 0.1n 2.1u 0 0.1n
let dif = v(out_p) - v(out_n)
let sdif = v(sum_e) - v(sum_l)
meas tran s0 find sdif at=2.09u
meas tran d0 find dif at=2.09u
let az_sum_diff_uv = abs(s0)*1e6
let az_out_diff_mv = abs(d0)*1e3
echo "az_sum_diff_uv = $&az_sum_diff_uv"
echo "az_out_diff_mv = $&az_out_diff_mv"
.endc
.end
