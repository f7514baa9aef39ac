persist8t RBL margin: a read of 0 with the clock held high for 1 ms at the fast corner
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_ideal.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/rbl_margin_inputs.sp
.include $ROOT/build/benches/states_rbl_margin.sp
.save v(vdd) v(xdut.latch_en) v(q0) v(ready) v(trip_rbl) v(xtrip.sense)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7)
+ v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)

* sense inverter alone
* A spare column with every control off has RBL ramped slowly during the long read.
vtrip_rbl trip_rbl 0 pwl(0 0 {ramp_start_ns * 1e-9} 0 {ramp_stop_ns * 1e-9} {vdd})
vtrip_off trip_off 0 0
xtrip trip_rbl vdd vdd trip_off trip_q vdd trip_off trip_off vdd trip_off trip_off trip_off trip_off vdd vss persist_column_tile

.control
* The 1 ms high phase has no events, so the step may grow there; the edges are breakpoints.
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE 'A' device;
* here those are the sequencer's digital model and its bridges, so the bench keeps 7:
* in signoff sim runs at ff the margin stayed at 921.274 mV, with fewer time points.
set xtrtol=7
tran 20p {$stop_ns}n 0 1u

* lowest RBL at the latch close
meas tran t_close when v(xdut.latch_en)=0.5*v(vdd) fall=last
let rbl_min = v(vdd)[0]
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rbl_close find v(xdut.rbl{$bit}) at=$&t_close
  if rbl_close < rbl_min
    let rbl_min = rbl_close
  end
end

* trip point of the same sense inverter
meas tran trip_v find v(trip_rbl) when v(xtrip.sense)=v(trip_rbl) from={$ramp_start_ns}n to={$ramp_stop_ns}n
let margin = (rbl_min - trip_v) * 1000
echo "rbl_min_v = $&rbl_min"
echo "trip_v = $&trip_v"
echo "margin_mv = $&margin"
rusage space
.endc
.end
