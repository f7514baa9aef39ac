persist8t model bench: butterflies of the two half cells over a range of supplies

* bias the half cells, access devices off and write bit lines parked at 0
* The cell PMOS bodies sit on VDD, as in the array.
vvdd vdd 0 {vdd}
vhold hold 0 {vdd}
vsweep vin 0 0
xhalf1 vin out1 hold 0 vdd persist_halfcell
xhalf2 vin out2 hold 0 vdd persist_halfcell
xaccess1 0 0 out1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess2 0 0 out2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
* sweep each supply
.endc
.end
