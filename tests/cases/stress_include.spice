* Written by hand for the overstress tests: the cell that the measurement is given as its netlist

.subckt stress_include_cell d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
.ends
