persist8t leakage: array current in retention and in standby
.include $ROOT/benches/macro.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/leakage_inputs.sp
.include $ROOT/build/benches/states_checkerboard.sp
.include $ROOT/build/benches/cell_nodes.sp
.save i(vvdda) i(vvssa) v(ready) v(xdut.xcore.vvdd)

* At the cold corners the array leaks a few picoamperes, so gmin must stay far below 1e-12 S.
.option gmin=1e-16

.control
tran 100p {$stop_ns}n 0 1n

* array current over the last 20 ns of retention and of standby
meas tran ret_vdda avg i(vvdda) from={$retention_from_ns}n to={$retention_end_ns}n
meas tran ret_vssa avg i(vvssa) from={$retention_from_ns}n to={$retention_end_ns}n
meas tran sb_vdda avg i(vvdda) from={$standby_from_ns}n to={$stop_ns}n
meas tran sb_vssa avg i(vvssa) from={$standby_from_ns}n to={$stop_ns}n
meas tran vret find v(xdut.xcore.vvdd) at={$retention_end_ns}n
let retention = max(abs(ret_vdda), abs(ret_vssa))
let standby = max(abs(sb_vdda), abs(sb_vssa))
let ratio = 100 * retention / standby
let retention_na = retention * 1e9
let standby_na = standby * 1e9
echo "retention_na = $&retention_na"
echo "standby_na = $&standby_na"
echo "vret_v = $&vret"
echo "ratio_pct = $&ratio"

* count cells whose nodes are less than half of VVDD apart at the end of retention
let cell_state_failures = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran state_q find v(xdut.xcore.xr{$word}_xc{$bit}_q) at={$retention_end_ns}n
    meas tran state_qb find v(xdut.xcore.xr{$word}_xc{$bit}_qb) at={$retention_end_ns}n
    if abs(state_q - state_qb) < vret / 2
      let cell_state_failures = cell_state_failures + 1
    end
  end
end
echo "cell_state_failures = $&cell_state_failures"
.endc
.end
