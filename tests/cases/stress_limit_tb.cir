overstress reader, rating edge
* Written by hand for the overstress tests. Run beside the kit's .spiceinit
* with PDK=ihp-sg13g2, it writes stress_limit_over.txt (XM1 db at 1.3201 V)
* and stress_limit_under.txt (1.3199 V).
.lib cornerMOSlv.lib mos_tt
.include stress_limit.spice

Vd1 d1 0 1.3201
Vg1 g1 0 0.5
Vs1 s1 0 0.2
Vd2 d2 0 0
Vg2 g2 0 1.3
Vs2 s2 0 0.4
xdut d1 g1 s1 0 d2 g2 s2 stress_limit_cell

.control
set num_threads=1
set filetype=ascii
op
write stress_limit_over.txt
alter vd1 dc=1.3199
op
write stress_limit_under.txt
.endc
.end
