overstress reader, nested cells
* Writes stress_nested_op.txt; run beside the kit's .spiceinit with PDK=ihp-sg13g2:
*   ngspice -b stress_nested_tb.cir
.lib cornerMOSlv.lib mos_tt
.include stress_nested.spice

Vrail rail 0 3.3
Vga ga 0 2.0
Vgb gb 0 0.6
xdut rail ga gb 0 stress_nest_top

.control
set num_threads=1
op
set filetype=ascii
write stress_nested_op.txt
.endc
.end
