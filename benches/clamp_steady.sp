* clamp_steady: lv clamp tile on a steady rail

.param vddio=3.3

vrail iovdd 0 {vddio}
vcore vdd 0 {vdd}
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1
op
let leak_na = -i(vrail)*1e9
let node_a_v = v(xdut.xdet.a)
let node_e_v = v(xdut.xdet.e)
let node_k_v = v(xdut.xdet.k)
print leak_na node_a_v node_e_v node_k_v
set filetype=ascii
write clamp_steady_op.raw
.endc

.end
