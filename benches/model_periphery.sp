persist8t model bench: control, decoder and one column through a read of word 0
.include $ROOT/cells/persist_bitcell8t.sp
.param rwl_wire_ff = 12
.param rbl_core_ff = 20

vvdd vdd 0 {vdd}

* drive the clock through 100 ohm, one precharge phase and then a read phase
vclock clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
rclock clk_src clk 100

* select word 0 for a read with the sequencer awake
vce ce 0 {vdd}
vwe we 0 0
vready ready 0 {vdd}
vrelease_n release_n 0 0
vout_en out_en 0 {vdd}
vaddress address 0 0
xctl clk ce we ready release_n pre_n rd_en wr_en wd_en latch_en latch_en_n vdd 0 persist_control
xdec address address address address low0 low1 low2 low3 high0 high1 high2 high3 vdd 0 persist_predecoder

* every row tile, so rd_en and the predecoded lines carry their real loads; the clamps stay off
vclamp clamp 0 0
xword0 rwl0 wwl0 low0 high0 rd_en wr_en clamp vdd 0 persist_row_tile
xword1 rwl1 wwl1 low1 high0 rd_en wr_en clamp vdd 0 persist_row_tile
xword2 rwl2 wwl2 low2 high0 rd_en wr_en clamp vdd 0 persist_row_tile
xword3 rwl3 wwl3 low3 high0 rd_en wr_en clamp vdd 0 persist_row_tile
xword4 rwl4 wwl4 low0 high1 rd_en wr_en clamp vdd 0 persist_row_tile
xword5 rwl5 wwl5 low1 high1 rd_en wr_en clamp vdd 0 persist_row_tile
xword6 rwl6 wwl6 low2 high1 rd_en wr_en clamp vdd 0 persist_row_tile
xword7 rwl7 wwl7 low3 high1 rd_en wr_en clamp vdd 0 persist_row_tile
xword8 rwl8 wwl8 low0 high2 rd_en wr_en clamp vdd 0 persist_row_tile
xword9 rwl9 wwl9 low1 high2 rd_en wr_en clamp vdd 0 persist_row_tile
xword10 rwl10 wwl10 low2 high2 rd_en wr_en clamp vdd 0 persist_row_tile
xword11 rwl11 wwl11 low3 high2 rd_en wr_en clamp vdd 0 persist_row_tile
xword12 rwl12 wwl12 low0 high3 rd_en wr_en clamp vdd 0 persist_row_tile
xword13 rwl13 wwl13 low1 high3 rd_en wr_en clamp vdd 0 persist_row_tile
xword14 rwl14 wwl14 low2 high3 rd_en wr_en clamp vdd 0 persist_row_tile
xword15 rwl15 wwl15 low3 high3 rd_en wr_en clamp vdd 0 persist_row_tile

* load RWL0 with its extracted wire and the other 15 cells of word 0, each holding 1
cw_rwl0 rwl0 0 {rwl_wire_ff * 1f}
xrow1 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow2 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow3 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow4 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow5 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow6 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow7 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow8 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow9 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow10 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow11 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow12 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow13 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow14 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t
xrow15 0 rwl0 0 0 vdd vdd 0 vdd persist_bitcell8t

* attach column 0, the extracted core's share of RBL0, the cell that holds 1 and the output pin load
xcol rbl0 wbl0 wblb0 data q0 pre_n wd_en latch_en latch_en_n release_n out_en park isolate vdd 0 persist_column_tile
vpark park 0 0
visolate isolate 0 0
vdata data 0 0
cw_rbl0 rbl0 0 {rbl_core_ff * 1f}
xcell wwl0 rwl0 wbl0 wblb0 rbl0 vdd 0 vdd persist_bitcell8t
xload q0 0 0 vdd vdd qload0 sky130_fd_sc_hd__inv_2
cw_q0 q0 0 10f

* start every cell at 1
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xrow1.q)={vdd} v(xrow1.qb)=0
.ic v(xrow2.q)={vdd} v(xrow2.qb)=0
.ic v(xrow3.q)={vdd} v(xrow3.qb)=0
.ic v(xrow4.q)={vdd} v(xrow4.qb)=0
.ic v(xrow5.q)={vdd} v(xrow5.qb)=0
.ic v(xrow6.q)={vdd} v(xrow6.qb)=0
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0
.ic v(xrow8.q)={vdd} v(xrow8.qb)=0
.ic v(xrow9.q)={vdd} v(xrow9.qb)=0
.ic v(xrow10.q)={vdd} v(xrow10.qb)=0
.ic v(xrow11.q)={vdd} v(xrow11.qb)=0
.ic v(xrow12.q)={vdd} v(xrow12.qb)=0
.ic v(xrow13.q)={vdd} v(xrow13.qb)=0
.ic v(xrow14.q)={vdd} v(xrow14.qb)=0
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0

.save v(clk) v(rd_en) v(rwl0) v(rbl0) v(xcol.out_n) v(q0)

.control
tran 5p 8n 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_periphery.dat v(clk) v(rd_en) v(rwl0) v(rbl0) v(xcol.out_n) v(q0)
.endc
.end
