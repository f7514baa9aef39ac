* persist8t macro fixture
.include $ROOT/cells/persist_bitcell8t.sp
.include $ROOT/cells/persist8t_core.sp
.include $ROOT/cells/persist8t.sp

* supplies
* VDDA and VSSA have their own sources so that the array current can be read. The sources of VDD
* and VDDA are in supply_ideal.sp, or in supply_1ohm.sp for the droop at the pins, and each deck
* includes one of them.
vvss vss 0 0
vvssa vssa 0 0
vvload vload 0 {vdd}

* macro
xdut vdd vss vdda vssa clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sleep rst_n ready persist8t

* output loads
* Each Q drives a kit inverter and 10 fF of wire
xload0 q0 vss vss vload vload qload0 sky130_fd_sc_hd__inv_2
xload1 q1 vss vss vload vload qload1 sky130_fd_sc_hd__inv_2
xload2 q2 vss vss vload vload qload2 sky130_fd_sc_hd__inv_2
xload3 q3 vss vss vload vload qload3 sky130_fd_sc_hd__inv_2
xload4 q4 vss vss vload vload qload4 sky130_fd_sc_hd__inv_2
xload5 q5 vss vss vload vload qload5 sky130_fd_sc_hd__inv_2
xload6 q6 vss vss vload vload qload6 sky130_fd_sc_hd__inv_2
xload7 q7 vss vss vload vload qload7 sky130_fd_sc_hd__inv_2
xload8 q8 vss vss vload vload qload8 sky130_fd_sc_hd__inv_2
xload9 q9 vss vss vload vload qload9 sky130_fd_sc_hd__inv_2
xload10 q10 vss vss vload vload qload10 sky130_fd_sc_hd__inv_2
xload11 q11 vss vss vload vload qload11 sky130_fd_sc_hd__inv_2
xload12 q12 vss vss vload vload qload12 sky130_fd_sc_hd__inv_2
xload13 q13 vss vss vload vload qload13 sky130_fd_sc_hd__inv_2
xload14 q14 vss vss vload vload qload14 sky130_fd_sc_hd__inv_2
xload15 q15 vss vss vload vload qload15 sky130_fd_sc_hd__inv_2
cw_q0 q0 0 10f
cw_q1 q1 0 10f
cw_q2 q2 0 10f
cw_q3 q3 0 10f
cw_q4 q4 0 10f
cw_q5 q5 0 10f
cw_q6 q6 0 10f
cw_q7 q7 0 10f
cw_q8 q8 0 10f
cw_q9 q9 0 10f
cw_q10 q10 0 10f
cw_q11 q11 0 10f
cw_q12 q12 0 10f
cw_q13 q13 0 10f
cw_q14 q14 0 10f
cw_q15 q15 0 10f
cw_ready ready 0 10f
