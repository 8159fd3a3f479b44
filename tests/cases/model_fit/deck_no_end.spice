* deck: cut off before its end
.include ../spice/sugarmatch.spice
Vdd vdd 0 {vdd}
