* Written by hand for the overstress tests: one device at the rating edge and one just under it

.subckt stress_limit_cell d1 g1 s1 b1 d2 g2 s2
XM1 d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.13u
XM2 d2 g2 s2 s2 sg13_lv_pmos w=1u l=0.13u
.ends
