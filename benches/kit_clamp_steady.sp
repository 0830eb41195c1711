* kit_clamp_steady: the kit's power clamp sg13g2_IOPadIOVdd on a steady 3.3 V rail

* The kit netlist ties the bodies of its rppd resistors to sub!, which ngspice keeps
* local to each instance and leaves floating. It is made global here and held at iovss.
.global sub!

vrail iovdd 0 {vddio}
viovss iovss 0 0
vcore vdd 0 {vdd}
vvss vss 0 0
vsub sub! iovss 0
xdut vss vdd iovss iovdd sg13g2_IOPadIOVdd

.control
set num_threads=1
op
let leak_na = -i(vrail)*1e9
let ngate_v = v(xdut.ngate) - v(iovss)
let rc_node_v = v(xdut.res_cap) - v(iovss)
print leak_na ngate_v rc_node_v
.endc

.end
