overstress hand calculation, three-device stack on 3.3 V
* Written by hand for the overstress tests.
* Gates from a 2k/6k/1k/2k divider on the rail: g3 = 2.7 V, g2 = 0.9 V, g1 = 0.6 V.
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2; writes stress_hand_op.raw.
.lib cornerMOSlv.lib mos_tt
.include stress_hand_stack.spice

Vrail rail 0 3.3
Ra rail g3 2k
Rb g3 g2 6k
Rc g2 g1 1k
Rd g1 0 2k
xdut rail g3 g2 g1 0 stress_hand_stack

.control
set num_threads=1
op
set filetype=ascii
write stress_hand_op.raw
.endc
.end
