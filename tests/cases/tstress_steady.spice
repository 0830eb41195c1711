* Written by hand for the transient overstress tests: two sg13_lv_nmos in series under a pmos, inner node set by the devices

.subckt tstress_steady rail g1 g2 gp vss
XP1 rail gp top rail sg13_lv_pmos w=2u l=0.13u
XM2 top g2 mid vss sg13_lv_nmos w=1u l=0.13u
XM1 mid g1 vss vss sg13_lv_nmos w=1u l=0.13u
R1 top mid 50k
.ends
