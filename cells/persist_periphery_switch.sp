* Periphery switch
.subckt persist_periphery_switch bl_on release switch_off vddp vdd vss

* gate driver
* NOR2: the switch closes with bl_on and opens only once release has fallen
xoff_a switch_off_set bl_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_b switch_off_set release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_c switch_off_stack bl_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoff_d switch_off_set release switch_off_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* off in sleep, so L = 0.25 um against its leakage
xon_n switch_on switch_off_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon_p switch_on switch_off_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.290 as=0.290 pd=2.58 ps=2.58
* At ss the switch closes about 1.3 ns after bl_on and VDDP rises from 10 % to 90 % in 0.6 ns,
* with a peak of 2.85 mA from VDD and VDDA (wake bench).
xdrive_n switch_off switch_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdrive_p switch_off switch_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.160 as=1.160 pd=8.58 ps=8.58

* switch
* L = 0.25 um leaks about 47 000 times less than 0.15 um at ff, 70 C for 1.7 times the on
* resistance, which a stacked pair of 0.15 um devices (60 times less, twice the resistance) does not match.
* 240 um in 48 fingers keeps VDDP within 5 % of VDD in the worst access cycle at ss.
xswitch vddp switch_off vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=34.8 as=36.25 pd=278.4 ps=290

* wire load
cw_switch_off switch_off 0 10f
.ends persist_periphery_switch
