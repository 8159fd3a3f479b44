* sugarmatch: 2.4 GHz cascode LNA with constant-gm bias
.include lna_core.spice
.include ../build/netlist/input_match.spice
.include ../build/netlist/tank.spice

* The top holds no cell of its own, so that the model bench can place it
* after signoff's netlist of the cells.
.include sugarmatch_top.spice
