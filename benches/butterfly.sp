persist8t butterfly: the two half cells of one bit cell at the retention level
.param vret=1

* half cells, access devices off, write bit lines parked at 0
* The cell PMOS bodies sit on VDD, as in the array.
vvdd vdd 0 {vdd}
vretention vretention 0 {vret}
vparked parked 0 0
vsweep vin 0 0
xhalf1 vin out1 vretention 0 vdd persist_halfcell
xhalf2 vin out2 vretention 0 vdd persist_halfcell
xaccess1 parked 0 out1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess2 parked 0 out2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.option gmin=1e-15

.control
op
let top = v(vretention)
dc vsweep 0 $&top 1m
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat v(vin) v(out1) v(out2)
.endc
.end
