* lna_core: input pair, constant-gm bias, start-up and enable
.include ../build/netlist/lna_pair.spice
.include ../build/netlist/cgm_bias.spice
.include ../build/netlist/startup.spice
.include ../build/netlist/enable.spice

.subckt lna_core GATE SOURCE DRAIN EN VDD VSS
Xpair GATE SOURCE DRAIN VCAS VSS MID lna_pair
Xbias VDD VSS PG VG VCAS GATE cgm_bias
Xstartup VDD VSS EN PG KICK startup
Xenable VDD VSS EN PG VG enable
.ends lna_core
