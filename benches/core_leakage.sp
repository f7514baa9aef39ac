persist8t core leakage: extracted array and header, retention level against full-supply standby

.include $ROOT/build/benches/core_leakage_lists.sp

* retention (standby = 0): header off, bit lines parked at 0; standby (standby = 1): header on, bit lines at VDD
.param standby = 0
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vgate gate_drive 0 {vdd * (1 - standby)}
rgate gate_drive hdr_gate 100
vwl wl_drive 0 0
vbl bl_drive 0 {vdd * standby}

xcore
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hdr_gate vdda vssa persist8t_core

* the cold corners leak picoamperes, below the default gmin's share
.option gmin=1e-16
.save i(vvdda) i(vvssa) v(xcore.vvdd)

.control
* retention
tran 100p 20n
meas tran ret_vdda avg i(vvdda) from=18n to=20n
meas tran ret_vssa avg i(vvssa) from=18n to=20n
meas tran vret avg v(xcore.vvdd) from=18n to=20n
let retention = (abs(ret_vdda) + abs(ret_vssa) + abs(abs(ret_vdda) - abs(ret_vssa))) / 2
set retention_level = "$&retention"
echo "vret_v = $&vret"
let retention_na = retention * 1e9
echo "retention_na = $&retention_na"

* standby
alterparam standby = 1
reset
tran 100p 20n
meas tran sb_vdda avg i(vvdda) from=18n to=20n
meas tran sb_vssa avg i(vvssa) from=18n to=20n
meas tran vvdd_standby avg v(xcore.vvdd) from=18n to=20n
let standby = (abs(sb_vdda) + abs(sb_vssa) + abs(abs(sb_vdda) - abs(sb_vssa))) / 2
let ratio = 100 * $retention_level / standby
let standby_na = standby * 1e9
echo "vvdd_standby_v = $&vvdd_standby"
echo "standby_na = $&standby_na"
echo "ratio_pct = $&ratio"
rusage space
.endc
.end
