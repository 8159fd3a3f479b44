* deck: the cells included twice
.include ../spice/sugarmatch.spice
.include ../spice/sugarmatch.spice
Vdd vdd 0 {vdd}
.end
