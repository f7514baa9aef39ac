persist8t power: alternating reads and writes of alternating data at 50 MHz
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_ideal.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/power_inputs.sp
.include $ROOT/build/benches/states_zero.sp
.save i(vvdd) i(vvdda) v(vdd) v(q0) v(ready)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE 'A' device;
* here those are the sequencer's digital model and its bridges, so the bench keeps 7:
* in signoff sim runs at tt the power moved from 0.16098 mW to 0.16195 mW (0.6 %), with fewer time points.
set xtrtol=7
* Device bypass skips the evaluation of a transistor whose voltages have not moved beyond the
* tolerances: at tt, in the same run as the two write and read pairs after the window were dropped, the
* power moved from 0.16195 mW to 0.16160 mW.
option bypass=1
tran 20p {$stop_ns}n 0 1n

* mean supply current over whole cycles, bench drivers left out
meas tran idd avg i(vvdd) from={$from_ns}n to={$to_ns}n
meas tran idda avg i(vvdda) from={$from_ns}n to={$to_ns}n
meas tran supply find v(vdd) at={$from_ns}n
let power = -(idd + idda) * supply * 1000
echo "power_mw = $&power"
rusage space
.endc
.end
