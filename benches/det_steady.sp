* det_steady: detection circuit alone on a steady rail, outputs unloaded

.param vddio=3.3

vrail iovdd 0 {vddio}
xdut iovdd 0 c d f iris_clamp_det

* start Newton near the thirds of the rail, as in clamp_steady
.nodeset v(xdut.b)={vddio}
.nodeset v(xdut.n1)={5*vddio/6}
.nodeset v(xdut.a)={2*vddio/3}
.nodeset v(xdut.n3)={vddio/2}
.nodeset v(xdut.e)={vddio/3}
.nodeset v(xdut.k)={vddio/6}
.nodeset v(xdut.v)={2*vddio/3}
.nodeset v(xdut.r)={vddio/3}
.nodeset v(xdut.u)={2*vddio/3}
.nodeset v(c)={2*vddio/3}
.nodeset v(d)={vddio/3}
.nodeset v(f)={0}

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
