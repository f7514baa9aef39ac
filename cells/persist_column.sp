* Bit column periphery
.subckt persist_column rbl wbl wblb d q pre_n wd_en latch_en latch_en_n release_n out_en vdd vss

* precharge RBL
* 1 um restores RBL from 0 well inside the low phase at ss.
xprecharge_rbl rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* keep RBL high against leakage
* The long channel lets one selected cell still win at fs and ss.
xkeeper rbl sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense RBL
* The wide pull-up against a minimum pull-down raises the trip point, so a falling RBL is seen early.
xsense_up sense rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xsense_down sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pass sense data while latch_en is high
xpass_n latch latch_en sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_p latch latch_en_n sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* invert the latch node
xlatch_up latch_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_down latch_n latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold the latch while latch_en is low
xhold_up feedback_up latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_up_enable latch latch_en feedback_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_down_enable latch latch_en_n feedback_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_down feedback_down latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the output with out_en
xgate_up_data out_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_up_enable out_n out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_down_data out_n latch gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_down_enable gate_stack out_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drive Q
* 2 um rises into an inv_2 and 10 fF within the output budget at ss.
xdrive_up q out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xdrive_down q out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* precharge the write bit lines
* 1 um restores WBL from 0 well inside the low phase at ss.
xprecharge_wbl wbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xprecharge_wblb wblb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* invert write data
xdata_up d_n d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdata_down d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply the cross-coupled pair once released
* release_n comes from the always-on domain, so the pair stays off while the lines are parked.
* 2 um so the series device costs the pair little
xwrite_supply write_supply release_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* hold the undriven write bit line high
* 1 um holds the line against the cell's low side during a write.
xcross_wbl wbl wblb write_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xcross_wblb wblb wbl write_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* pull WBL low to write a 0
* 2 um in series keeps the line near 0 V against the cell pull-up at fs.
xwrite_wbl_enable wbl wd_en wbl_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xwrite_wbl_data wbl_stack d_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* pull WBLB low to write a 1
xwrite_wblb_enable wblb wd_en wblb_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xwrite_wblb_data wblb_stack d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* estimate wire loads at 0.2 fF/um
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
