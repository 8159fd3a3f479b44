* sugarmatch top: routes to the coils and the cells placed
.include pair_estimates.spice

.subckt sugarmatch RFIN RFOUT EN LOWGAIN VDD VSS
Xmatch RFIN GATE_PAD SOURCE_PAD VSS input_match

* route from Lg to the core, estimate, then M1's gate electrode
Rgate GATE_PAD GATE_ROUTE 0.5
Cgate GATE_PAD VSS 30f
Xpoly GATE_ROUTE GATE m1_gate_resistance

* route from the core to Ls, estimate
Rsource SOURCE_PAD SOURCE 0.2
Csource SOURCE_PAD VSS 10f

Xcore GATE SOURCE DRAIN EN LOWGAIN VDD VSS lna_core

* route from the core to Ld and C1, estimate
Rdrain DRAIN DRAIN_PAD 0.3
Cdrain DRAIN_PAD VSS 30f

Xtank VDD DRAIN_PAD RFOUT VSS tank
.ends sugarmatch
