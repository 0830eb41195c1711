* Written by hand for the overstress tests: the kit's thin-oxide clamp cell nmoscl_2 beside an X card sg13_lv_nmos

.subckt stress_clamp_cell vdd vss d g
XC2 vdd vss nmoscl_2
XM1 d g vss vss sg13_lv_nmos w=1u l=0.13u
.ends
