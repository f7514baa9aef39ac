persist8t column tile: read of a stored 1 from RBL to Q on the extracted tile

.include $ROOT/cells/persist_bitcell8t.sp
.include $ROOT/cells/persist_halfcell.sp

vvdd vdd 0 {vdd}
vvss vss 0 0

* column tile, precharged, then read with the latch open and the output enabled
xcol rbl wbl wblb d q pre_n wd_en latch_en latch_en_n release_n out_en park isolate vdd vss persist_column_tile
vpre pre_n_src 0 pwl(0 0 2n 0 2.1n {vdd})
rpre pre_n_src pre_n 100
vlatch latch_en 0 {vdd}
vlatch_n latch_en_n 0 0
vout_en out_en 0 {vdd}
vwd_en wd_en 0 0
vrelease_n release_n 0 0
vpark park 0 0
visolate isolate 0 0
vd d 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}

* Q drives a kit inverter and 10 fF of wire
xload q vss vss vdd vdd qload sky130_fd_sc_hd__inv_2
cw_q q 0 10f

* the selected cell holds 1 through its open write port, the other 15 hold 0
vrwl rwl_src 0 pwl(0 0 3n 0 3.1n {vdd})
rrwl rwl_src rwl 100
xcell vdd rwl vdd vss rbl vdd vss vdd persist_bitcell8t
xidle0 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle1 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle2 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle3 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle4 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle5 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle6 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle7 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle8 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle9 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle10 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle11 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle12 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle13 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t
xidle14 vdd vss vss vdd rbl vdd vss vdd persist_bitcell8t

* RBL's wire in the core, from signoff extract of the drawn core (RBL0, 17.6 fF)
cw_rbl rbl 0 17.6f

.save v(vdd) v(rwl) v(rbl) v(q) v(pre_n)

.control
tran 2p 8n
meas tran t_rwl when v(rwl)=0.5*v(vdd) rise=1
meas tran t_rbl when v(rbl)=0.5*v(vdd) fall=1
meas tran t_q when v(q)=0.5*v(vdd) rise=1
let rbl_to_q = (t_q - t_rbl) * 1e9
let rwl_to_q = (t_q - t_rwl) * 1e9
echo "rbl_to_q_ns = $&rbl_to_q"
echo "rwl_to_q_ns = $&rwl_to_q"
rusage space
.endc
.end
