* the kit keeps these well diodes out of the combined library, as plain models. Its two
* multipliers scale capacitance only, and are held at their typical values here.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1.0
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult=1.0
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult=1.0

* signoff calls every kit diode as a subcircuit, so the model is wrapped in one of its own name
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw anode cathode area=1 pj=1
d1 anode cathode sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={pj}
.ends

* the combined library's p-well diode has a picohm series resistance, which made the
* trim steps sixteen times slower, so the kit's variant without it is used
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor anode cathode area=1 pj=1
d1 anode cathode sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={pj}
.ends
