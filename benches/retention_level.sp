persist8t retention level: the whole macro asleep with every cell held in its state
.include $ROOT/benches/macro.sp
.include $ROOT/benches/sequencer_asleep.sp
.include $ROOT/build/benches/asleep_inputs.sp
.include $ROOT/build/benches/states_checkerboard.sp
.include $ROOT/build/benches/cell_nodes.sp
.save v(vdd) v(xdut.hdr_gate) v(xdut.xcore.vvdd)

* At the cold corners the array leaks a few picoamperes, so gmin must stay far below 1e-12 S.
* Plain Newton never reaches this operating point in 100 iterations, so noopiter goes straight to
* gmin stepping: the same level, with a quarter fewer iterations.
.option gmin=1e-16 noopiter

.control
* take the level at the starting operating point, then release the cells for 10 ns
tran 1n 10n 0 1n
let vret = v(xdut.xcore.vvdd)[0]
let gate_drop = (v(vdd)[0] - v(xdut.hdr_gate)[0]) * 1000

* count cells whose nodes are less than half of VVDD apart, at the start or after the release
let cell_state_failures = 0
let last = length(v(vdd)) - 1
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let gap = abs(v(xdut.xcore.xr{$word}_xc{$bit}_q) - v(xdut.xcore.xr{$word}_xc{$bit}_qb))
    if (gap[0] < vret / 2) | (gap[last] < vret / 2)
      let cell_state_failures = cell_state_failures + 1
    end
  end
end

echo "vret_v = $&vret"
echo "hdr_gate_drop_mv = $&gate_drop"
echo "cell_state_failures = $&cell_state_failures"

* repeat the operating point with a tenfold lower gmin
set vret_level = $&vret
option gmin=1e-17
tran 1n 1n 0 1n
let gmin_shift = abs(v(xdut.xcore.vvdd)[0] - $vret_level) * 1000
echo "gmin_shift_mv = $&gmin_shift"
.endc
.end
