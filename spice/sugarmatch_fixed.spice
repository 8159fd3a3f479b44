* sugarmatch_fixed: the same LNA biased from a fixed current
.include ../build/netlist/lna_pair.spice
.include ../build/netlist/fixed_bias.spice
.include ../build/netlist/input_match.spice
.include ../build/netlist/tank.spice
.include pair_estimates.spice

.subckt sugarmatch_fixed RFIN RFOUT VG VCAS VDD VSS
Xmatch RFIN GATE_PAD SOURCE_PAD VSS input_match

* routes to the coils, as in sugarmatch
Rgate GATE_PAD GATE_ROUTE 0.5
Cgate GATE_PAD VSS 30f
Xpoly GATE_ROUTE GATE m1_gate_resistance
Rsource SOURCE_PAD SOURCE 0.2
Csource SOURCE_PAD VSS 10f
Rdrain DRAIN DRAIN_PAD 0.3
Cdrain DRAIN_PAD VSS 30f

* high gain: M2b on the fixed VCAS, M2c off
Xpair GATE SOURCE DRAIN VCAS VCAS VSS VDD VSS MID lna_pair
Xwiring GATE SOURCE MID DRAIN VCAS VSS pair_wiring
Xbias VG VCAS GATE VSS fixed_bias
Xtank VDD DRAIN_PAD RFOUT VSS tank
.ends sugarmatch_fixed
