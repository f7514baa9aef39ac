persist8t function: checkerboard and inverse on 16 words at 50 MHz
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_ideal.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/function_inputs.sp
.include $ROOT/build/benches/states_zero.sp
.include $ROOT/benches/pins.sp
.save v(xdut.pre_n) v(xdut.latch_en)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE 'A' device.
* This bench sets it back to 7, because its figures are bit errors and word line faults: at tt
* both stayed at 0 with 7802 time points against 15,719 at 1. The precharge order margin moves
* with trtol (0.1213 ns at 1, 0.1101 ns at 7), so it comes from the order bench at trtol 1.
set xtrtol=7
* Device bypass skips the evaluation of a transistor whose voltages have not moved beyond the
* tolerances: at tt the order margin moved from 0.120944 ns to 0.120923 ns, and a run took 1142 s
* against 1300 s without it.
* A relative tolerance of 3e-3 (5.4 mV at 1.8 V) and a largest step of 2 ns left both figures at 0
* at tt and sf, and took 23,333 Newton iterations over 4830 time points at tt, against 27,544 over
* 6133 with 2e-3 and 1 ns, and 34,035 over 7802 with ngspice's default of 1e-3.
option bypass=1 reltol=3e-3
tran 20p {$stop_ns}n 0 2n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(ce) v(we) v(ready) v(sleep) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pre_n) v(xdut.latch_en)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
rusage space
.endc
.end
