overstress reader, a cell that the netlist lacks
* Written by hand for the overstress tests from the nested deck, calling a cell that the nested netlist lacks.
.lib cornerMOSlv.lib mos_tt
.include stress_nested.spice

Vrail rail 0 3.3
Vga ga 0 2.0
Vgb gb 0 0.6
xdut rail ga gb 0 iris_clamp_finger

.control
set num_threads=1
op
set filetype=ascii
write stress_nested_op.txt
.endc
.end
