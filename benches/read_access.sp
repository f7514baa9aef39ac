persist8t read access: every bit in 0-after-1, 1-after-0 and 1-after-1
.include $ROOT/benches/macro.sp
.include $ROOT/benches/supply_ideal.sp
.include $ROOT/benches/cosim.sp
.include $ROOT/build/benches/read_access_inputs.sp
.include $ROOT/build/benches/states_zero.sp
.include $ROOT/benches/pins.sp
.save v(xdut.vddp)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE 'A' device.
* This bench keeps trtol at 1: with xtrtol=7 the access at ss, 0 C moved
* from 1.4766 ns to 1.5139 ns, more than 1 %.
tran 20p {$stop_ns}n 0 1n
set wr_singlescale
set wr_vecnames
wrdata read_access.dat v(clk) v(ce) v(we) v(ready) v(sleep) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.vddp)
rusage space
.endc
.end
