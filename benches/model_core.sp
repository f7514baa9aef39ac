persist8t model bench: extracted core alone, retention and standby
.include model_core_drivers.sp

* retention (standby = 0): header off, bit lines parked at 0; standby (standby = 1): header on, bit lines at VDD
.param standby = 0
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vgate gate_drive 0 {vdd * (1 - standby)}
rgate gate_drive hdr_gate 100
vwl wl_drive 0 0
vbl bl_drive 0 {vdd * standby}

* ramp RBL0 alone from VDD in standby, at about the rate of a read
vrbl0 rbl0_drive 0 pwl(0 {vdd * standby} 20n {vdd * standby} {20n + vdd * 1n} 0)

* name VVDD
* A core whose VVDD is shorted to VDDA has no node of that name, so this resistor then makes
* the probe read VDDA. Where the node exists it adds 1e-15 S, far below the clamp's conductance.
rprobe xcore.vvdd vdda 1e15

* step charge into VVDD through a known capacitor in retention
vinject inject_drive 0 pwl(0 0 20n 0 20.1n {vdd * (1 - standby)})
cinject inject_drive xcore.vvdd {inject_ff * 1f}

xcore
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ hdr_gate vdda vssa persist8t_core

* the cold corners leak picoamperes, below the default gmin's share
.option gmin=1e-16
.save i(vvdda) i(vvssa) i(vrbl0) v(xcore.vvdd) v(rbl0) v(inject_drive)

.control
set wr_singlescale
set wr_vecnames

* measure retention, then the charge step
tran 100p 22n 0 100p
meas tran ret_vdda avg i(vvdda) from=18n to=20n
meas tran ret_vssa avg i(vvssa) from=18n to=20n
meas tran vret avg v(xcore.vvdd) from=18n to=20n
wrdata model_retention.dat v(xcore.vvdd) v(inject_drive)
let retention = (abs(ret_vdda) + abs(ret_vssa) + abs(abs(ret_vdda) - abs(ret_vssa))) / 2
let retention_na = retention * 1e9
echo "vret_v = $&vret"
echo "retention_na = $&retention_na"

* measure standby, then the RBL0 ramp
alterparam standby = 1
reset
tran 100p 22n 0 100p
meas tran sb_vdda avg i(vvdda) from=18n to=20n
meas tran sb_vssa avg i(vvssa) from=18n to=20n
wrdata model_standby.dat v(rbl0) i(vrbl0)
let standby = (abs(sb_vdda) + abs(sb_vssa) + abs(abs(sb_vdda) - abs(sb_vssa))) / 2
let standby_na = standby * 1e9
echo "standby_na = $&standby_na"
.endc
.end
