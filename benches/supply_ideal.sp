* VDD and VDDA of the macro fixture, ideal
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
