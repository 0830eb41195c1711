overstress reader, nested cells
* Written by hand for the overstress tests from the nested deck, with a DC
* sweep in place of the operating point. Run beside the kit's .spiceinit with
* PDK=ihp-sg13g2, it writes stress_bad_noop.txt.
.lib cornerMOSlv.lib mos_tt
.include stress_nested.spice

Vrail rail 0 3.3
Vga ga 0 2.0
Vgb gb 0 0.6
xdut rail ga gb 0 stress_nest_top

.control
set num_threads=1
dc vga 1.9 2.0 0.1
set filetype=ascii
write stress_bad_noop.txt
.endc
.end
