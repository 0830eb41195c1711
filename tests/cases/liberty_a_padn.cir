* A rising to PADN falling at tt, slew 0.1 ns and 1.2 pF, timed by ngspice's own measure
xdut a en ib padp padn vdd vss iovdd iris_tx
vvdd vdd 0 1.2
vvss vss 0 0
viovdd iovdd 0 3.3
vfar far 0 1.2
rfarp far padp 50
rfarn far padn 50
iib vdd ib 100u
ven en 0 1.2
va a 0 pwl(0 0 1n 0 1.16667n 1.2)
cp padp 0 1.2p
cn padn 0 1.2p
.option noinit klu rshunt=1e12 method=gear reltol=1e-3 trtol=0.15
.control
set num_threads=1
tran 1p 6n
meas tran high find v(padn) at=0.9n
meas tran low find v(padn) at=6n
let mid = (high + low) / 2
let upper = high - 0.2 * (high - low)
let lower = high - 0.8 * (high - low)
meas tran input when v(a)=0.6 rise=1
meas tran middle when v(padn)=$&mid fall=last
meas tran first when v(padn)=$&upper fall=last
meas tran second when v(padn)=$&lower fall=last
let delay_ns = (middle - input) * 1e9
let slew_ns = (second - first) * 1e9
print delay_ns slew_ns high low
quit
.endc
.end
