* Bit column periphery
.subckt persist_column rbl wbl wblb d q pre_n wd_en latch_en latch_en_n park out_en vdd vss

* precharge the read bit line
* 1 um restores RBL from 0 well inside the low phase at ss
xprecharge_rbl rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* keep RBL high against leakage
* long channel so one selected cell still wins at fs and ss
xkeeper rbl sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense RBL with a high trip point
* wide pull-up raises the trip point so a falling RBL is seen early
xsense_up sense rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* minimum pull-down keeps the skew and the load on RBL small
xsense_down sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pass sense data while latch_en is high
* minimum pass gate, it only drives the latch node
xpass_n latch latch_en sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* matches the NMOS so the latch node follows both edges
xpass_p latch latch_en_n sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* invert the latch node
* twice the NMOS width for equal edges
xlatch_up latch_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum, the load is one tristate stage
xlatch_down latch_n latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold the latch while latch_en is low
* minimum, the feedback only holds the node
xhold_up feedback_up latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, off while the latch is transparent
xhold_up_enable latch latch_en feedback_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, off while the latch is transparent
xhold_down_enable latch latch_en_n feedback_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, the feedback only holds the node
xhold_down feedback_down latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the output with out_en
* parallel pull-ups at 0.84 um drive the output stage
xgate_up_data out_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* parallel pull-ups at 0.84 um drive the output stage
xgate_up_enable out_n out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* two in series, each doubled
xgate_down_data out_n latch gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* two in series, each doubled
xgate_down_enable gate_stack out_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drive Q
* 2 um rises into an inv_2 and 10 fF within the output budget at ss
xdrive_up q out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* half the pull-up, Q falls only to end a read of 1 or to isolate
xdrive_down q out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* precharge the write bit lines
* 1 um restores WBL from 0 well inside the low phase at ss
xprecharge_wbl wbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* same as WBL
xprecharge_wblb wblb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* invert write data
* twice the NMOS width for equal edges
xdata_up d_n d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum, it drives two gates
xdata_down d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply the cross-coupled pair unless parked
* 2 um so the series device costs the pair little
xwrite_supply write_supply park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* hold the undriven write bit line high
* 1 um holds WBL against the cell's low side during a write
xcross_wbl wbl wblb write_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* same as WBL
xcross_wblb wblb wbl write_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* pull WBL low to write a 0
* 2 um in series keeps WBL near 0 V against the cell pull-up at fs
xwrite_wbl_enable wbl wd_en wbl_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* 2 um in series keeps WBL near 0 V against the cell pull-up at fs
xwrite_wbl_data wbl_stack d_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* pull WBLB low to write a 1
* same as WBL
xwrite_wblb_enable wblb wd_en wblb_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* same as WBL
xwrite_wblb_data wblb_stack d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* park the bit lines at 0 in sleep
* minimum, its leakage counts against the RBL margin at ff
xpark_rbl rbl park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, the lines have a whole cycle to settle
xpark_wbl wbl park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, the lines have a whole cycle to settle
xpark_wblb wblb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, 0.2 fF/um
cw_rbl rbl 0 2.0f
cw_wbl wbl 0 3.0f
cw_wblb wblb 0 3.0f
cw_d d 0 2.0f
cw_d_n d_n 0 1.0f
cw_sense sense 0 0.6f
cw_latch latch 0 0.6f
cw_latch_n latch_n 0 0.6f
cw_out_n out_n 0 0.6f
cw_q q 0 1.0f
cw_write_supply write_supply 0 1.0f

.ends persist_column
