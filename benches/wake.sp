persist8t wake: 1 us sleep from the retention operating point, then reads
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_1ohm.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/wake_inputs.sp
.include $ROOT/build/benches/states_checkerboard.sp
.include $ROOT/build/benches/cell_nodes.sp
.include $ROOT/benches/pins.sp
.save v(vdd) v(vdda) v(xdut.hdr_gate) v(xdut.xcore.vvdd) v(xdut.vddp) v(xdut.bl_on) v(xdut.release) i(vvdd) i(vvdda)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)

* At the cold corners the array leaks a few picoamperes, so gmin must stay far below 1e-12 S.
.option gmin=1e-16

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE 'A' device;
* here those are the sequencer's digital model and its bridges, so the bench keeps 7:
* in signoff sim runs at ss of the earlier stimulus, which rewrote and read back all 16 words
* after the second sleep, the first correct read moved from 68.969 ns to 69.000 ns (0.05 %).
set xtrtol=7
* Device bypass skips the evaluation of a transistor whose voltages have not moved beyond the
* tolerances: at ss the first correct read stayed at 69.013 ns.
option bypass=1
* The largest step stays at 1 ns. With 10 ns and the 1 ohm supplies, the run at tt flipped 12 cells
* of the words written before the entry within one step while every word line was clamped at 0 V,
* the bit lines were parked and nothing drove them; with 1 ns the same deck kept every cell.
tran 20p {$stop_ns}n 0 1n

* starting point: the operating point with the co-simulated sequencer
let vret = v(xdut.xcore.vvdd)[0]
let gate_drop = (v(vdd)[0] - v(xdut.hdr_gate)[0]) * 1000
echo "vret_v = $&vret"
echo "hdr_gate_drop_mv = $&gate_drop"

* count cells whose nodes start less than half of VVDD apart
let cell_state_failures = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let gap = abs(v(xdut.xcore.xr{$word}_xc{$bit}_q)[0] - v(xdut.xcore.xr{$word}_xc{$bit}_qb)[0])
    if gap < vret / 2
      let cell_state_failures = cell_state_failures + 1
    end
  end
end
echo "cell_state_failures = $&cell_state_failures"

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(ce) v(we) v(ready) v(sleep) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(vdd) v(vdda) v(xdut.xcore.vvdd) v(xdut.vddp) v(xdut.bl_on) v(xdut.release) i(vvdd) i(vvdda)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
rusage space
.endc
.end
