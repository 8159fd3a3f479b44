* Pair estimates shared by sugarmatch and sugarmatch_fixed

* M1 poly gate resistance
* The kit's nfet_01v8 has rgatemod = 0 and the extraction is capacitance only,
* so neither simulates the gate electrode. Poly at 48 ohm/sq, fingers of
* 5 um / 0.15 um contacted at one end: 48 * 5 / (3 * 0.15 * 96) = 5.6 ohm.
.subckt m1_gate_resistance PAD GATE
Rpoly PAD GATE 5.6
.ends m1_gate_resistance

* pair wiring, for a copy whose pair is not drawn
* Coupling capacitances of the extracted core (signoff extract on the drawn
* lna_core, tt), with the cascode gates folded as the copy places them in
* high gain: GB onto VCAS, GC and VDD onto VSS. The drawn core carries its
* own, so only the fixed-current copy places this.
.subckt pair_wiring GATE SOURCE MID DRAIN VCAS VSS
Cgs GATE SOURCE 19.2f
Cgm GATE MID 14.9f
Cgv GATE VSS 15.4f
Cgc GATE VCAS 1.2f
Cdm DRAIN MID 20.7f
Cdc DRAIN VCAS 9.1f
Cdv DRAIN VSS 7.3f
Cms MID SOURCE 112.1f
Cmc MID VCAS 8.8f
Cmv MID VSS 24.4f
.ends pair_wiring
