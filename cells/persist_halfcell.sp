* Bit cell half inverter
.subckt persist_halfcell in out vvdd vss vnw

* pull up
* Kept at minimum width, so that the write access device wins at fs.
xpu out in vvdd vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull down
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends persist_halfcell
