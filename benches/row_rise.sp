persist8t row tile: word line rise on the extracted tile into 16 cells

.include $ROOT/benches/row_tile_load.sp

.save v(vdd) v(rd_en) v(wr_en) v(rwl) v(wwl)

.control
tran 2p 10n
meas tran t_rd_en when v(rd_en)=0.5*v(vdd) rise=1
meas tran t_rwl when v(rwl)=0.9*v(vdd) rise=1
meas tran t_wr_en when v(wr_en)=0.5*v(vdd) rise=1
meas tran t_wwl when v(wwl)=0.9*v(vdd) rise=1
let rwl_rise = (t_rwl - t_rd_en) * 1e9
let wwl_rise = (t_wwl - t_wr_en) * 1e9
echo "rwl_rise_ns = $&rwl_rise"
echo "wwl_rise_ns = $&wwl_rise"
rusage space
.endc
.end
