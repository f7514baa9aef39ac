* 8T bit cell
.subckt persist_bitcell8t wwl rwl wbl wblb rbl vvdd vss vnw

* store the bit
x1 qb q vvdd vss vnw persist_halfcell
x2 q qb vvdd vss vnw persist_halfcell

* write through the access pair
* At 0.42 um the access device still overpowers the equal pull-up at fs, 1.62 V, 70 C.
xwq wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwqb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read through the separate stack
* A stored 1 discharges RBL. The 0.55 um width is set by the read access budget at ss.
xra rbl rwl rmid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xrd rmid q vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
.ends persist_bitcell8t
