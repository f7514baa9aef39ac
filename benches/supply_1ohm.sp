* VDD and VDDA of the macro fixture, each through 1 ohm of supply resistance and no decoupling, so
* that the wake bench gives the droop at the macro's pins
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
