overstress reader, kit clamp cell
* Written by hand for the overstress tests. Run beside the kit's .spiceinit
* with PDK=ihp-sg13g2, it writes stress_clamp_a.txt (2.4 V across XC2, XM1 ds
* at 1.0 V) and stress_clamp_b.txt (XC2 at 1.0 V, XM1 ds at 2.4 V). VSS sits
* at 0.2 V, so that a terminal taken as ground would show.
.lib cornerMOSlv.lib mos_tt
.include stress_clamp.spice

Vvss vss 0 0.2
Vvdd vdd 0 2.6
Vd d 0 1.2
Vg g 0 0.5
xdut vdd vss d g stress_clamp_cell

.control
set num_threads=1
set filetype=ascii
op
write stress_clamp_a.txt
alter vvdd dc=1.2
alter vd dc=2.6
op
write stress_clamp_b.txt
.endc
.end
