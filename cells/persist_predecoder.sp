* Address predecoder

* Predecode gate: NAND2 and line driver
.subckt persist_predecoder_gate first second line vdd vss
* decode two address bits
xnand_a line_n first stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_b stack second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_c line_n first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_d line_n second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drive the predecode line
xdrive_n line line_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdrive_p line line_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
.ends persist_predecoder_gate

.subckt persist_predecoder a0 a1 a2 a3 low0 low1 low2 low3 high0 high1 high2 high3 vdd vss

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
xpredecode_low0 a0_n a1_n low0 vdd vss persist_predecoder_gate
xpredecode_low1 a0_t a1_n low1 vdd vss persist_predecoder_gate
xpredecode_low2 a0_n a1_t low2 vdd vss persist_predecoder_gate
xpredecode_low3 a0_t a1_t low3 vdd vss persist_predecoder_gate
xpredecode_high0 a2_n a3_n high0 vdd vss persist_predecoder_gate
xpredecode_high1 a2_t a3_n high1 vdd vss persist_predecoder_gate
xpredecode_high2 a2_n a3_t high2 vdd vss persist_predecoder_gate
xpredecode_high3 a2_t a3_t high3 vdd vss persist_predecoder_gate

* estimate the predecoded lines' wire along 16 rows at the drawn 4.79 um row pitch, 0.2 fF/um
cw_low0 low0 0 15.3f
cw_low1 low1 0 15.3f
cw_low2 low2 0 15.3f
cw_low3 low3 0 15.3f
cw_high0 high0 0 15.3f
cw_high1 high1 0 15.3f
cw_high2 high2 0 15.3f
cw_high3 high3 0 15.3f
.ends persist_predecoder
