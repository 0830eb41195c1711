* Written by hand for the overstress tests: a thin-oxide device as an N card, an OSDI instance of the kit's PSP model, beside an X card
* The PSP model cards read w, l, ng, rfmode and pre_layout, so they are
* included inside the cell, as the kit does in its own device cells.

.subckt stress_ncard_cell d1 g1 s1 d2 g2 s2 params: w=1u l=0.13u ng=1 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
N1 d1 g1 s1 s1 sg13g2_lv_nmos_psp w=w l=l
XM2 d2 g2 s2 s2 sg13_lv_pmos w=1u l=0.13u
.ends
