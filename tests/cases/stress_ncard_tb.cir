overstress reader, N cards
* Written by hand for the overstress tests. Run beside the kit's .spiceinit
* with PDK=ihp-sg13g2, it writes stress_ncard_a.txt (N1 ds at 2.4 V, XM2 ds at
* 0.9 V) and stress_ncard_b.txt (N1 ds at 0.9 V, XM2 ds at 2.4 V).
.lib cornerMOSlv.lib mos_tt
.include stress_ncard.spice

Vd1 d1 0 2.4
Vg1 g1 0 0.5
Vd2 d2 0 0.3
Vg2 g2 0 1.0
Vs2 s2 0 1.2
xdut d1 g1 0 d2 g2 s2 stress_ncard_cell

.control
set num_threads=1
set filetype=ascii
op
write stress_ncard_a.txt
alter vd1 dc=0.9
alter vs2 dc=2.7
op
write stress_ncard_b.txt
.endc
.end
