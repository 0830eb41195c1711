* clamp_steady: lv clamp tile on a steady rail

.param vddio=3.3

vrail iovdd 0 {vddio}
vcore vdd 0 {vdd}
xdut iovdd 0 vdd 0 iris_clamp_lv

* Most nodes are held only by subthreshold currents, so Newton needs a start near the thirds
* of the rail; without one the operating point can fall back to an unsettled transient.
.nodeset v(xdut.xdet.b)={vddio}
.nodeset v(xdut.xdet.n1)={5*vddio/6}
.nodeset v(xdut.xdet.a)={2*vddio/3}
.nodeset v(xdut.xdet.n3)={vddio/2}
.nodeset v(xdut.xdet.e)={vddio/3}
.nodeset v(xdut.xdet.k)={vddio/6}
.nodeset v(xdut.xdet.v)={2*vddio/3}
.nodeset v(xdut.xdet.r)={vddio/3}
.nodeset v(xdut.xdet.u)={2*vddio/3}
.nodeset v(xdut.c)={2*vddio/3}
.nodeset v(xdut.d)={vddio/3}
.nodeset v(xdut.f)={0}
.nodeset v(xdut.xf1.mid1)={1*vddio/3}
.nodeset v(xdut.xf1.mid2)={2*vddio/3}
.nodeset v(xdut.xf2.mid1)={1*vddio/3}
.nodeset v(xdut.xf2.mid2)={2*vddio/3}
.nodeset v(xdut.xf3.mid1)={1*vddio/3}
.nodeset v(xdut.xf3.mid2)={2*vddio/3}
.nodeset v(xdut.xf4.mid1)={1*vddio/3}
.nodeset v(xdut.xf4.mid2)={2*vddio/3}
.nodeset v(xdut.xf5.mid1)={1*vddio/3}
.nodeset v(xdut.xf5.mid2)={2*vddio/3}
.nodeset v(xdut.xf6.mid1)={1*vddio/3}
.nodeset v(xdut.xf6.mid2)={2*vddio/3}
.nodeset v(xdut.xf7.mid1)={1*vddio/3}
.nodeset v(xdut.xf7.mid2)={2*vddio/3}
.nodeset v(xdut.xf8.mid1)={1*vddio/3}
.nodeset v(xdut.xf8.mid2)={2*vddio/3}
.nodeset v(xdut.xf9.mid1)={1*vddio/3}
.nodeset v(xdut.xf9.mid2)={2*vddio/3}
.nodeset v(xdut.xf10.mid1)={1*vddio/3}
.nodeset v(xdut.xf10.mid2)={2*vddio/3}
.nodeset v(xdut.xf11.mid1)={1*vddio/3}
.nodeset v(xdut.xf11.mid2)={2*vddio/3}
.nodeset v(xdut.xf12.mid1)={1*vddio/3}
.nodeset v(xdut.xf12.mid2)={2*vddio/3}
.nodeset v(xdut.xf13.mid1)={1*vddio/3}
.nodeset v(xdut.xf13.mid2)={2*vddio/3}
.nodeset v(xdut.xf14.mid1)={1*vddio/3}
.nodeset v(xdut.xf14.mid2)={2*vddio/3}
.nodeset v(xdut.xf15.mid1)={1*vddio/3}
.nodeset v(xdut.xf15.mid2)={2*vddio/3}
.nodeset v(xdut.xf16.mid1)={1*vddio/3}
.nodeset v(xdut.xf16.mid2)={2*vddio/3}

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
