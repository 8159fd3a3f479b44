* Pair estimates shared by sugarmatch and sugarmatch_fixed

* M1 poly gate resistance
* The kit's nfet_01v8 has rgatemod = 0 and the extraction is capacitance only,
* so neither simulates the gate electrode. Poly at 48 ohm/sq, fingers of
* 5 um / 0.15 um contacted at one end: 48 * 5 / (3 * 0.15 * 96) = 5.6 ohm.
.subckt m1_gate_resistance PAD GATE
Rpoly PAD GATE 5.6
.ends m1_gate_resistance

* pair wiring, for a copy whose pair is not drawn
* The drawn core carries its own wiring once extracted, so only the
* fixed-current copy places this. MID stays inside lna_pair and has none.
.subckt pair_wiring GATE DRAIN VSS
Cgate GATE VSS 40f
Cdrain DRAIN VSS 30f
.ends pair_wiring
