persist8t model bench: control, decoder and one column through a read of word 0
.include $ROOT/cells/bitcell8t.sp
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
vbl_on bl_on 0 {vdd}
vout_en out_en 0 {vdd}
vaddress address 0 0
xctl clk ce we ready bl_on pre_n rd_en wr_en wd_en latch_en latch_en_n park vdd 0 control
xdec address address address address rd_en wr_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 row_decoder

* load RWL0 with its extracted wire and the read stacks of the other 15 columns, each reading 1
cw_rwl0 rwl0 0 {rwl_wire_ff * 1f}
xaccess1 vdd rwl0 stack1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata1 stack1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess2 vdd rwl0 stack2 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata2 stack2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess3 vdd rwl0 stack3 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata3 stack3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess4 vdd rwl0 stack4 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata4 stack4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess5 vdd rwl0 stack5 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata5 stack5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess6 vdd rwl0 stack6 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata6 stack6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess7 vdd rwl0 stack7 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata7 stack7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess8 vdd rwl0 stack8 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata8 stack8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess9 vdd rwl0 stack9 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata9 stack9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess10 vdd rwl0 stack10 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata10 stack10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess11 vdd rwl0 stack11 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata11 stack11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess12 vdd rwl0 stack12 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata12 stack12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess13 vdd rwl0 stack13 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata13 stack13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess14 vdd rwl0 stack14 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata14 stack14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xaccess15 vdd rwl0 stack15 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdata15 stack15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68

* attach column 0, the extracted core's share of RBL0, the cell that holds 1 and the output pin load
xcol rbl0 wbl0 wblb0 data q0 pre_n wd_en latch_en latch_en_n park out_en vdd 0 column
vdata data 0 0
cw_rbl0 rbl0 0 {rbl_core_ff * 1f}
xcell wwl0 rwl0 wbl0 wblb0 rbl0 vdd 0 vdd bitcell8t
xload q0 0 0 vdd vdd qload0 sky130_fd_sc_hd__inv_2
cw_q0 q0 0 10f

* start the cell at 1
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.save v(clk) v(rd_en) v(rwl0) v(rbl0) v(xcol.out_n) v(q0)

.control
tran 5p 8n 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_periphery.dat v(clk) v(rd_en) v(rwl0) v(rbl0) v(xcol.out_n) v(q0)
.endc
.end
