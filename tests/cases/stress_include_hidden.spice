* Written by hand for the overstress tests: a cell that only the deck includes, so the measurement never reads it

.subckt stress_include_hidden d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
.ends
