persist8t model bench: read port, sense inverter, output load and header
.include $ROOT/cells/persist_bitcell8t.sp
.include $ROOT/cells/persist_header.sp

vvdd vdd 0 {vdd}

* drive the read bit line
* The column and one cell's read port share RBL, the cell through an ammeter. The ramp runs at
* about the rate of a read, so the sense inverter's Miller charge is taken as a read sees it.
vrbl rbl 0 dc {vdd} pwl(0 {vdd} 0.5n {vdd} {0.5n + vdd * 1n} 0)
vcell rbl cell_rbl 0
vrwl rwl 0 0
xcol rbl wbl wblb d q pre_n wd_en latch_en latch_en_n release_n out_en park isolate vdd 0 persist_column_tile

* hold precharge off, the write pair supplied, the latch open and the output enabled
vpre pre_n 0 {vdd}
vlatch latch_en 0 {vdd}
vlatch_n latch_en_n 0 0
vout_en out_en 0 {vdd}
vwrite wd_en 0 0
vrelease_n release_n 0 0
vpark park 0 0
visolate isolate 0 0
vdata d 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_2
cw_q q 0 10f

* store 1 in the cell
* Its write port stays open on WBL = VDD and WBLB = 0, so the storage nodes need no initial state.
xcell vdd rwl vdd 0 cell_rbl vdd 0 vdd persist_bitcell8t

* ramp the output pin load alone
vpin pin 0 dc 0 pwl(0 0 0.5n 0 {0.5n + vdd * 1n} {vdd})
xpin pin 0 0 vdd vdd pin_out sky130_fd_sc_hd__inv_2
cw_pin pin 0 10f

* turn the header switch on and sweep VVDD
vheader_vvdd header_vvdd 0 {vdd}
xheader 0 vdd header_vvdd persist_header

.option gmin=1e-15

.control
* keep the supply as a variable, since a vector lives only in its own analysis's plot
op
let top = v(vdd)
set supply = "$&top"
set wr_singlescale
set wr_vecnames

* sweep RBL with the word line off
dc vrbl 0 $supply 2m
wrdata model_idle.dat v(rbl) v(xcol.sense) i(vrbl) i(vcell)

* sweep RBL with the word line on
alter vrwl dc = $supply
dc vrbl 0 $supply 2m
wrdata model_read_current.dat v(rbl) i(vrbl) i(vcell)
alter vrwl dc = 0

* sweep the header current
dc vheader_vvdd 0 $supply 2m
wrdata model_header.dat v(header_vvdd) i(vheader_vvdd)

* ramp RBL and the output pin
tran 5p 3n 0 5p
wrdata model_ramps.dat v(rbl) i(vrbl) i(vcell) v(pin) i(vpin)

.endc
.end
