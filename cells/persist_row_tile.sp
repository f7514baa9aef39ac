* Row tile
.subckt persist_row_tile rwl wwl low high rd_en wr_en clamp vddp vss

* gate the read word line
* rd_en goes on top of the stack because it arrives last.
xread_nand_a read_n rd_en read_upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.145 pd=2.58 ps=1.29
xread_nand_b read_upper low read_lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xread_nand_c read_lower high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
* The pull-ups only turn the line off, so 0.5 um keeps the load on rd_en down.
xread_nand_d read_n rd_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xread_nand_e read_n low vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xread_nand_f read_n high vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* drive RWL
* The 2.4 um pull-up lifts 16 read-access gates and the word line's wire (15.3 fF in the core's extraction) to 90 % inside 0.8 ns at ss.
xread_drive_n rwl read_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84
xread_drive_p rwl read_n vddp vddp sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96

* gate the write word line
xwrite_nand_a write_n wr_en write_upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.145 pd=2.58 ps=1.29
xwrite_nand_b write_upper low write_lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xwrite_nand_c write_lower high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xwrite_nand_d write_n wr_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xwrite_nand_e write_n low vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xwrite_nand_f write_n high vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* drive WWL
* The 3.2 um pull-up lifts 32 write-access gates and the word line's wire (19.2 fF in the core's extraction) to 90 % inside 0.8 ns at ss.
xwrite_drive_n wwl write_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.290 pd=1.58 ps=3.16
xwrite_drive_p wwl write_n vddp vddp sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56

* clamp both word lines in sleep
* The gate comes from the always-on domain, so the lines stay at 0 while VDDP is off.
xclamp_rwl rwl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_wwl wwl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends persist_row_tile
