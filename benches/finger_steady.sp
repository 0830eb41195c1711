* finger_steady: clamp finger on a steady rail with ideal gate bias at thirds of the rail

.param vddio=3.3

vrail rail 0 {vddio}
vg1 g1 0 0
vg2 g2 0 {vddio/3}
vg3 g3 0 {2*vddio/3}
xdut rail 0 g1 g2 g3 iris_clamp_finger

.control
set num_threads=1
op
let leak_na = -i(vrail)*1e9
print leak_na
set filetype=ascii
write finger_steady_op.raw
.endc

.end
