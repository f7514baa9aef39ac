persist8t retention level: the whole macro asleep with every cell held in its state
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_ideal.sp
.include $ROOT/benches/sequencer_asleep.sp
.include $ROOT/build/benches/asleep_inputs.sp
.include $ROOT/build/benches/states_checkerboard.sp
.include $ROOT/build/benches/cell_nodes.sp
.include $ROOT/build/benches/quiet_release.sp
.save v(vdd) v(xdut.hdr_gate) v(xdut.xcore.vvdd)

* At the cold corners the array leaks a few picoamperes, so gmin must stay far below 1e-12 S.
* Plain Newton never reaches this operating point in 100 iterations, so noopiter goes straight to
* gmin stepping: the same level, with a quarter fewer iterations.
.option gmin=1e-16 noopiter

.control
* take the level at the held operating point, then release the cells
* A cell without a second stable state leaves its forced state only at picoampere rates, so the
* transient after the release must be long against the slowest node and have no step limit.
set filetype=ascii
tran 1n {$quiet_stop_s} 0 {$quiet_stop_s}
write retention_level.raw
let vret = v(xdut.xcore.vvdd)[0]
let gate_drop = (v(vdd)[0] - v(xdut.hdr_gate)[0]) * 1000
echo "vret_v = $&vret"
echo "hdr_gate_drop_mv = $&gate_drop"

* repeat the operating point with a tenfold lower gmin
set vret_level = $&vret
option gmin=1e-17
tran 1n 1n 0 1n
let gmin_shift = abs(v(xdut.xcore.vvdd)[0] - $vret_level) * 1000
echo "gmin_shift_mv = $&gmin_shift"
.endc
.end
