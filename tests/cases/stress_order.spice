* Written by hand for the overstress tests: two devices whose largest pairs differ (gd on XA, sb on XB)

.subckt stress_order_cell ad ag as ab bd bg bs bb
XA ad ag as ab sg13_lv_nmos w=1u l=0.13u
XB bd bg bs bb sg13_lv_pmos w=1u l=0.13u
.ends
