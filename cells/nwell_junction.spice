* ------------------------------------------------------------------------------
* nwell_junction.spice    kit n-well junction as a subcircuit
* ------------------------------------------------------------------------------

* The combined models that the benches load leave the n-well diode out. Its
* capacitance multipliers are held at 1 here, so the well capacitance does not
* follow the process corner (0.79 to 1.18 in the kit); the leakage does not use them.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0

.subckt sky130_fd_pr__model__parasitic__diode_ps2nw anode cathode area=1 pj=1
D1  anode  cathode  sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={pj}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw
