* deck: a bench as the project writes them
.include ../spice/sugarmatch.spice

Vdd vdd 0 {vdd}
Xdut rfin rfout en lowgain vdd 0 sugarmatch
.control
set num_threads=1
tran 1n 10n
.endc
.end
