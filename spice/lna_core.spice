* lna_core: input pair, constant-gm bias, start-up, enable and gain step
.include ../build/netlist/lna_pair.spice
.include ../build/netlist/cgm_bias.spice
.include ../build/netlist/startup.spice
.include ../build/netlist/enable.spice
.include ../build/netlist/cascode_switch.spice

.subckt lna_core GATE SOURCE DRAIN EN LOWGAIN VDD VSS
Xpair GATE SOURCE DRAIN VCAS GB GC VDD VSS MID lna_pair
Xbias VDD VSS PG VG VCAS VCASR GATE cgm_bias
Xswitch VCASR GB GC LOWGAIN VDD VSS cascode_switch
Xstartup VDD VSS EN PG KICK startup
Xenable VDD VSS EN PG VG enable
.ends lna_core
