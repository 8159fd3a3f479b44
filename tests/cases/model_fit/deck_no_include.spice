* deck: no include of the cells
Vdd vdd 0 {vdd}
.end
