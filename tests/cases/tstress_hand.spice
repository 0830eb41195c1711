* Written by hand for the transient overstress tests: an sg13_lv_nmos and an sg13_lv_pmos whose every terminal is held by a source

.subckt tstress_hand ad ag bg bs vss
XA ad ag vss vss sg13_lv_nmos w=1u l=0.13u
XB vss bg bs bs sg13_lv_pmos w=1u l=0.13u
.ends
