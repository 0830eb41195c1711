overstress reader, a cell from a file that only the deck includes
* Written by hand for the overstress tests. Run beside the kit's .spiceinit
* with PDK=ihp-sg13g2, it writes stress_include_op.txt, with 0.6 V across x1.xm1
* and 2.4 V across x2.xm1 of the hidden cell.
.lib cornerMOSlv.lib mos_tt
.include stress_include.spice
.include stress_include_hidden.spice

Vd1 d1 0 0.6
Vg1 g1 0 0.4
Vd2 d2 0 2.4
Vg2 g2 0 0.5
x1 d1 g1 0 stress_include_cell
x2 d2 g2 0 stress_include_hidden

.control
set num_threads=1
set filetype=ascii
op
write stress_include_op.txt
.endc
.end
