persist8t row tile: word line levels on the extracted tile into 16 cells

.include $ROOT/benches/row_tile_load.sp

.save v(vdd) v(rwl) v(wwl)

.control
tran 2p 10n

* level of each word line at the end of its phase
meas tran rwl_end find v(rwl) at=3.9n
meas tran wwl_end find v(wwl) at=8.9n
meas tran supply find v(vdd) at=3.9n
let rwl_level = rwl_end / supply * 100
let wwl_level = wwl_end / supply * 100
echo "rwl_level_pct = $&rwl_level"
echo "wwl_level_pct = $&wwl_level"
rusage space
.endc
.end
