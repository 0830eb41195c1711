overstress reader, extractor syntax
* Written by hand for the overstress tests. It is never run, and its rawfile was written by hand too.
.include stress_syntax.spice
VDD VDD 0 3.3
VIN IN 0 0.4
Vsub sub! 0 0.05
XDUT VDD IN OUT 0 stress_syntax_cell wf=3u
.control
op
write stress_syntax_op.txt
.endc
.end
text after .end is never read
XM9 a b c sg13_lv_nmos
