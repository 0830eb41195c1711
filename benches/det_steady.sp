* det_steady: detection circuit alone on a steady rail, outputs unloaded

.param vddio=3.3

vrail iovdd 0 {vddio}
xdut iovdd 0 c d f iris_clamp_det

.control
set num_threads=1
op
let leak_na = -i(vrail)*1e9
let c_v = v(c)
let d_v = v(d)
let f_v = v(f)
print leak_na c_v d_v f_v
set filetype=ascii
write det_steady_op.raw
.endc

.end
