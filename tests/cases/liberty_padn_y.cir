* PADN rising to Y falling at tt, slew 0.1 ns and 1.2 pF, timed by ngspice's own measure
xdut padp padn ib y vdd vss iris_rx
vvdd vdd 0 1.2
vvss vss 0 0
iib vdd ib 100u
vpadn padn 0 pwl(0 1.0 1n 1.0 1.16667n 1.2)
vpadp padp 0 pwl(0 1.2 1n 1.2 1.16667n 1.0)
cy y 0 1.2p
.option noinit klu rshunt=1e12 method=gear reltol=1e-3 trtol=0.15
.control
set num_threads=1
tran 1p 10n
meas tran high find v(y) at=0.9n
meas tran low find v(y) at=10n
let mid = (high + low) / 2
let upper = high - 0.2 * (high - low)
let lower = high - 0.8 * (high - low)
meas tran input when v(padn)=1.1 rise=1
meas tran middle when v(y)=$&mid fall=last
meas tran first when v(y)=$&upper fall=last
meas tran second when v(y)=$&lower fall=last
meas tran delivered integ i(vpadn) from=0 to=10n
let delay_ns = (middle - input) * 1e9
let slew_ns = (second - first) * 1e9
let cap_ff = -delivered / 0.2 * 1e15
print delay_ns slew_ns cap_ff high low
quit
.endc
.end
