* Array control

.subckt persist_control clk ce we ready release_n pre_n rd_en wr_en wd_en latch_en latch_en_n vdd vss

* buffer the clock
xclock_in_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclock_in_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* drive the early tap
xclock_early_n clk_early clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclock_early_p clk_early clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* drive the row tap
* Two more stages hold the phase gates back, so precharge is off before a word line starts.
xclock_row_a_n clk_row_b clk_early vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclock_row_a_p clk_row_b clk_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xclock_row_b_n clk_row clk_row_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclock_row_b_p clk_row clk_row_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* late tap
* Delay the falling clock by 6 long-channel inverters, so precharge waits
* until every word line and the read latch are off. L = 0.5 um sets the delay.
xdelay1_n delay1 clk_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay1_p delay1 clk_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay4_n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay4_p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay5_n delay5 delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay5_p delay5 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay6_n clk_late delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay6_p clk_late delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* buffer the inputs
xbuffer_ce_n ce_n ce vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_ce_p ce_n ce vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_we_a_n we_n we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_we_a_p we_n we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_we_b_n we_t we_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_we_b_p we_t we_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_ready_n ready_n ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_ready_p ready_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* select a read cycle
* The series pull-ups of each NOR3 are narrow, because the selects settle before the rising edge.
xread_select_a read_select ce_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xread_select_b read_select we_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xread_select_c read_select ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xread_select_d read_select_upper ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xread_select_e read_select_lower we_t read_select_upper vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xread_select_f read_select ce_n read_select_lower vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

* select a write cycle
xwrite_select_a write_select ce_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwrite_select_b write_select we_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwrite_select_c write_select ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwrite_select_d write_select_upper ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xwrite_select_e write_select_lower we_n write_select_upper vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xwrite_select_f write_select ce_n write_select_lower vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

* gate the read phase
* 3 um pull-downs, because read_phase_n drives the wide rd_en and latch_en drivers.
xread_phase_n_a read_phase_n clk_row read_phase_n_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xread_phase_n_b read_phase_n_stack read_select vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xread_phase_n_c read_phase_n clk_row vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xread_phase_n_d read_phase_n read_select vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* gate the write phase
xwrite_phase_n_a write_phase_n clk_row write_phase_n_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xwrite_phase_n_b write_phase_n_stack write_select vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xwrite_phase_n_c write_phase_n clk_row vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwrite_phase_n_d write_phase_n write_select vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drive the phase enables
* The 10 um pull-up of rd_en charges 16 row gates and the row tiles' 41 fF of extracted wire, so
* that the read access at ss stays within its limit.
xdrive_rd_en_n rd_en read_phase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
xdrive_rd_en_p rd_en read_phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
* wr_en keeps 5 um: its row tiles carry the same wire, but a write is off the read access path,
* and the function bench writes every word at every corner with it.
xdrive_wr_en_n wr_en write_phase_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xdrive_wr_en_p wr_en write_phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.450 as=1.450 pd=10.58 ps=10.58

* drive wd_en
xdrive_wd_en_n wd_en write_phase_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_wd_en_p wd_en write_phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* drive latch_en
xdrive_latch_en_n latch_en read_phase_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_latch_en_p latch_en read_phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* drive latch_en_n
xread_phase_n read_phase read_phase_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xread_phase_p read_phase read_phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_latch_en_n_n latch_en_n read_phase vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_latch_en_n_p latch_en_n read_phase vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* precharge
* Open precharge only while release_n = 0 and both clock taps are low. The early tap
* ends it at the rising edge and the late tap holds it off past the falling edge.
* release_n comes from the always-on domain at VDD, so while it is high its pull-down holds
* precharge low and pre_n follows VDDP, whatever VDDP does.
* NOR3: 2 um pull-downs for a fast pre_n rise, series pull-ups set the slow fall
xprecharge_a precharge clk_early vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xprecharge_b precharge clk_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xprecharge_c precharge release_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xprecharge_d precharge_upper release_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xprecharge_e precharge_lower clk_early precharge_upper vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xprecharge_f precharge clk_late precharge_lower vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* drive pre_n
* The 16 um pull-up turns 48 precharge gates and the column tiles' 59 fF of extracted wire off
* before any word line reaches 10 %, with rd_en's faster driver.
xdrive_pre_n_n pre_n precharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
xdrive_pre_n_p pre_n precharge vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.640 as=4.640 pd=32.58 ps=32.58
.ends persist_control
