* Array header with retention clamp
.subckt persist_header gate vdda vvdd

* switch the array supply
* 8 um holds the VVDD droop under 2 % on a 16-bit write.
xsw vvdd gate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* clamp VVDD in sleep
* The diode drop sets the retention level, and the long channel deepens it.
xcl vvdd vvdd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends persist_header
