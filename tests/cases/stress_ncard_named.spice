* Written by hand for the overstress tests: the N card cell with the kit's subcircuit name in place of the PSP model
* ngspice does not run this file, since an N card needs an OSDI model. It is
* read with the N card deck and rawfiles, to show that such a card is rated.

.subckt stress_ncard_cell d1 g1 s1 d2 g2 s2
N1 d1 g1 s1 s1 sg13_lv_nmos w=1u l=0.13u
XM2 d2 g2 s2 s2 sg13_lv_pmos w=1u l=0.13u
.ends
