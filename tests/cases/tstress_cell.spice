* Written by hand for the transient overstress tests: two thin-oxide devices on nets named as the extractor names its pieces

.subckt tstress_cell ad f as ab bd c bs bb
XA ad__label1xt0 f__label41xt5 as__label2xt1 ab__label3xt0 sg13_lv_nmos w=5u l=0.13u
XB bd__label4xt2 c__label43xt8 bs__label5xt0 bb__label6xt1 sg13_lv_nmos w=5u l=0.13u
R1 ad ad__label1xt0 2
R2 f f__label41xt5 2
R3 as as__label2xt1 2
R4 ab ab__label3xt0 2
R5 bd bd__label4xt2 2
R6 c c__label43xt8 2
R7 bs bs__label5xt0 2
R8 bb bb__label6xt1 2
.ends
