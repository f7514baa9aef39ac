* Row decoder

* Predecode gate: NAND2 and line driver
.subckt persist_row_decoder_predecode first second line vdd vss
* decode two address bits
xnand_a line_n first stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_b stack second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_c line_n first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_d line_n second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drive the predecode line
xdrive_n line line_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdrive_p line line_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
.ends persist_row_decoder_predecode

* RWL gate and driver
.subckt persist_row_decoder_read enable low high line vdd vss
* pull the line's inverse down
* Enable goes on top of the stack because it arrives last.
xnand_a line_n enable upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnand_b upper low lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnand_c lower high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* release the line
* The pull-ups only turn the line off, so 0.5 um keeps the load on enable down.
xnand_d line_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_e line_n low vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_f line_n high vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drive RWL
* The 2.4 um pull-up lifts 16 read-access gates and the word line's wire (11.8 fF at the drawn pitch) to 90 % inside 0.8 ns at ss.
xdrive_n line line_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_p line line_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends persist_row_decoder_read

* WWL gate and driver
.subckt persist_row_decoder_write enable low high line vdd vss
* pull the line's inverse down
* Enable goes on top of the stack because it arrives last.
xnand_a line_n enable upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnand_b upper low lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnand_c lower high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* release the line
* The pull-ups only turn the line off, so 0.5 um keeps the load on enable down.
xnand_d line_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_e line_n low vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_f line_n high vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drive WWL
* The 3.2 um pull-up lifts 32 write-access gates and the word line's wire (11.8 fF at the drawn pitch) to 90 % inside 0.8 ns at ss.
xdrive_n line line_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdrive_p line line_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends persist_row_decoder_write

.subckt persist_row_decoder a0 a1 a2 a3 rd_en wr_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss

* buffer the address
xbuffer0_a_n a0_n a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer0_a_p a0_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer0_b_n a0_t a0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer0_b_p a0_t a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer1_a_n a1_n a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer1_a_p a1_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer1_b_n a1_t a1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer1_b_p a1_t a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer2_a_n a2_n a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer2_a_p a2_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer2_b_n a2_t a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer2_b_p a2_t a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer3_a_n a3_n a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer3_a_p a3_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer3_b_n a3_t a3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer3_b_p a3_t a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* predecode a1 a0 and a3 a2
xpredecode_low0 a0_n a1_n low0 vdd vss persist_row_decoder_predecode
xpredecode_low1 a0_t a1_n low1 vdd vss persist_row_decoder_predecode
xpredecode_low2 a0_n a1_t low2 vdd vss persist_row_decoder_predecode
xpredecode_low3 a0_t a1_t low3 vdd vss persist_row_decoder_predecode
xpredecode_high0 a2_n a3_n high0 vdd vss persist_row_decoder_predecode
xpredecode_high1 a2_t a3_n high1 vdd vss persist_row_decoder_predecode
xpredecode_high2 a2_n a3_t high2 vdd vss persist_row_decoder_predecode
xpredecode_high3 a2_t a3_t high3 vdd vss persist_row_decoder_predecode

* decode the read word lines
xread0 rd_en low0 high0 rwl0 vdd vss persist_row_decoder_read
xread1 rd_en low1 high0 rwl1 vdd vss persist_row_decoder_read
xread2 rd_en low2 high0 rwl2 vdd vss persist_row_decoder_read
xread3 rd_en low3 high0 rwl3 vdd vss persist_row_decoder_read
xread4 rd_en low0 high1 rwl4 vdd vss persist_row_decoder_read
xread5 rd_en low1 high1 rwl5 vdd vss persist_row_decoder_read
xread6 rd_en low2 high1 rwl6 vdd vss persist_row_decoder_read
xread7 rd_en low3 high1 rwl7 vdd vss persist_row_decoder_read
xread8 rd_en low0 high2 rwl8 vdd vss persist_row_decoder_read
xread9 rd_en low1 high2 rwl9 vdd vss persist_row_decoder_read
xread10 rd_en low2 high2 rwl10 vdd vss persist_row_decoder_read
xread11 rd_en low3 high2 rwl11 vdd vss persist_row_decoder_read
xread12 rd_en low0 high3 rwl12 vdd vss persist_row_decoder_read
xread13 rd_en low1 high3 rwl13 vdd vss persist_row_decoder_read
xread14 rd_en low2 high3 rwl14 vdd vss persist_row_decoder_read
xread15 rd_en low3 high3 rwl15 vdd vss persist_row_decoder_read

* decode the write word lines
xwrite0 wr_en low0 high0 wwl0 vdd vss persist_row_decoder_write
xwrite1 wr_en low1 high0 wwl1 vdd vss persist_row_decoder_write
xwrite2 wr_en low2 high0 wwl2 vdd vss persist_row_decoder_write
xwrite3 wr_en low3 high0 wwl3 vdd vss persist_row_decoder_write
xwrite4 wr_en low0 high1 wwl4 vdd vss persist_row_decoder_write
xwrite5 wr_en low1 high1 wwl5 vdd vss persist_row_decoder_write
xwrite6 wr_en low2 high1 wwl6 vdd vss persist_row_decoder_write
xwrite7 wr_en low3 high1 wwl7 vdd vss persist_row_decoder_write
xwrite8 wr_en low0 high2 wwl8 vdd vss persist_row_decoder_write
xwrite9 wr_en low1 high2 wwl9 vdd vss persist_row_decoder_write
xwrite10 wr_en low2 high2 wwl10 vdd vss persist_row_decoder_write
xwrite11 wr_en low3 high2 wwl11 vdd vss persist_row_decoder_write
xwrite12 wr_en low0 high3 wwl12 vdd vss persist_row_decoder_write
xwrite13 wr_en low1 high3 wwl13 vdd vss persist_row_decoder_write
xwrite14 wr_en low2 high3 wwl14 vdd vss persist_row_decoder_write
xwrite15 wr_en low3 high3 wwl15 vdd vss persist_row_decoder_write

* estimate wire loads along 16 rows at the drawn 4.79 um cell height, 0.2 fF/um
cw_low0 low0 0 15.3f
cw_low1 low1 0 15.3f
cw_low2 low2 0 15.3f
cw_low3 low3 0 15.3f
cw_high0 high0 0 15.3f
cw_high1 high1 0 15.3f
cw_high2 high2 0 15.3f
cw_high3 high3 0 15.3f
cw_rd_en rd_en 0 15.3f
cw_wr_en wr_en 0 15.3f
.ends persist_row_decoder
