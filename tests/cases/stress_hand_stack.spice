* Written by hand for the overstress tests: three sg13_lv_nmos in series, each body tied to its own source
* the inner nodes are held by ideal sources so that the hand figures are exact

.subckt stress_hand_stack rail g3 g2 g1 vss
XM3 rail g3 n2 n2 sg13_lv_nmos w=5u l=0.13u ng=4
XM2 n2 g2 n1 n1 sg13_lv_nmos w=5u l=0.13u ng=4
XM1 n1 g1 vss vss sg13_lv_nmos w=5u l=0.13u ng=4
Vn2 n2 vss 2.3
Vn1 n1 vss 1.2
.ends stress_hand_stack
