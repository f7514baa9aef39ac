persist8t leakage: array and macro current in retention and in standby
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_ideal.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/leakage_inputs.sp
.include $ROOT/build/benches/states_checkerboard.sp
.include $ROOT/build/benches/cell_nodes.sp
.save i(vvdd) i(vvdda) i(vvssa) v(ready) v(xdut.xcore.vvdd)

* At the cold corners the array leaks a few picoamperes, so gmin must stay far below 1e-12 S.
.option gmin=1e-16

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE 'A' device;
* here those are the sequencer's digital model and its bridges, so the bench keeps 7:
* in signoff sim runs at ff the ratio moved from 5.27709 % to 5.27705 %, with fewer time points.
set xtrtol=7
* The last phase sleeps for 10 s with the clock stopped, so the largest step is 100 ms. The inputs'
* sine and time grid keep the steps of the phases before it near 1 ns, as a 1 ns largest step did,
* and give the sleep 20 points a decade from 10 ns after the entry.
tran 100p {$stop_ns}n 0 100m

* array current over the last 20 ns of retention and of standby
meas tran ret_vdda avg i(vvdda) from={$retention_from_ns}n to={$retention_end_ns}n
meas tran ret_vssa avg i(vvssa) from={$retention_from_ns}n to={$retention_end_ns}n
meas tran sb_vdda avg i(vvdda) from={$standby_from_ns}n to={$standby_end_ns}n
meas tran sb_vssa avg i(vvssa) from={$standby_from_ns}n to={$standby_end_ns}n
let retention = max(abs(ret_vdda), abs(ret_vssa))
let standby = max(abs(sb_vdda), abs(sb_vssa))
let ratio = 100 * retention / standby
let retention_na = retention * 1e9
let standby_na = standby * 1e9
echo "retention_na = $&retention_na"
echo "standby_na = $&standby_na"
echo "ratio_pct = $&ratio"

* macro current, VDD and VDDA together, over the same windows
meas tran ret_vdd avg i(vvdd) from={$retention_from_ns}n to={$retention_end_ns}n
meas tran sb_vdd avg i(vvdd) from={$standby_from_ns}n to={$standby_end_ns}n
let periphery_sleep_na = -ret_vdd * 1e9
let periphery_standby_na = -sb_vdd * 1e9
let macro_sleep_na = -(ret_vdd + ret_vdda) * 1e9
let macro_standby_na = -(sb_vdd + sb_vdda) * 1e9
let macro_ratio = 100 * macro_sleep_na / macro_standby_na
echo "periphery_sleep_na = $&periphery_sleep_na"
echo "periphery_standby_na = $&periphery_standby_na"
echo "macro_sleep_na = $&macro_sleep_na"
echo "macro_standby_na = $&macro_standby_na"
echo "macro_ratio_pct = $&macro_ratio"

* the cell states at the end of retention and the time that VVDD takes to settle after the entry
* are measured by the post script from this file, which holds only the saved nodes that the
* netlist has
set filetype=ascii
write leakage.raw
rusage space
.endc
.end
