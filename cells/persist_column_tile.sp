* Column tile
.subckt persist_column_tile rbl wbl wblb d q pre_n wd_en latch_en latch_en_n release_n out_en park isolate vddp vss

* precharge RBL
* 1 um restores RBL from 0 well inside the low phase at ss.
xprecharge_rbl rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* keep RBL high against leakage
* The long channel lets one selected cell still win at fs and ss.
xkeeper rbl sense vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense RBL
* The wide pull-up against a minimum pull-down raises the trip point, so a falling RBL is seen early.
xsense_up sense rbl vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xsense_down sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pass sense data while latch_en is high
xpass_n latch latch_en sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_p latch latch_en_n sense vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* invert the latch node
xlatch_up latch_n latch vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_down latch_n latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold the latch while latch_en is low
xhold_up feedback_up latch_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_up_enable latch latch_en feedback_up vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_down_enable latch latch_en_n feedback_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_down feedback_down latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the output with out_en
xgate_up_data out_n latch vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_up_enable out_n out_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_down_data out_n latch gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_down_enable gate_stack out_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drive Q
* 2 um rises into an inv_2 and 10 fF within the output budget at ss.
xdrive_up q out_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xdrive_down q out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* precharge the write bit lines
* 1 um restores WBL from 0 well inside the low phase at ss.
xprecharge_wbl wbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xprecharge_wblb wblb pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* invert write data
xdata_up d_n d vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdata_down d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply the cross-coupled pair once released
* release_n comes from the always-on domain, so the pair stays off while the lines are parked.
* 2 um so the series device costs the pair little
xwrite_supply write_supply release_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* hold the undriven write bit line high
* 1 um holds the line against the cell's low side during a write.
xcross_wbl wbl wblb write_supply vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xcross_wblb wblb wbl write_supply vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* pull WBL low to write a 0
* 2 um in series keeps the line near 0 V against the cell pull-up at fs.
xwrite_wbl_enable wbl wd_en wbl_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xwrite_wbl_data wbl_stack d_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* pull WBLB low to write a 1
xwrite_wblb_enable wblb wd_en wblb_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xwrite_wblb_data wblb_stack d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* park the bit lines in sleep
* The gates come from the always-on domain, so the lines stay at 0 while VDDP is off.
xpark_rbl rbl park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_wbl wbl park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_wblb wblb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolate Q
xisolate q isolate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends persist_column_tile
