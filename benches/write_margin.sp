* Write margin of the 8T cell
.include $ROOT/cells/persist_bitcell8t.sp

* supplies and bit lines
vdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vwblb wblb 0 {vdd}
vwbl wbl 0 {vdd}

* cell under test, read port idle
xcell wwl 0 wbl wblb vdd vdd 0 vdd persist_bitcell8t

* start from a stored 1
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
op
let supply = v(vdd)
let half = supply / 2
set half_level = $&half

* sweep WBL down from the supply
dc vwbl $&supply 0 -1m
meas dc trip_v find v(wbl) when v(xcell.q)=$half_level fall=1
let margin = trip_v * 1000
echo "margin_mv = $&margin"
rusage space
.endc
.end
