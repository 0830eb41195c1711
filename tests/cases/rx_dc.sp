* rx_dc: iris_rx at the rx bench's common mode, its differential input swept by DC

vvdd vdd 0 {vdd}
vref ref 0 {vdd}
iib ref ib 100u

vcm cm 0 {vdd - 0.1}
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
xrx inp inn ib y vdd 0 iris_rx

.control
set num_threads=1
dc vdiff -200m 200m 0.1m
write rx_dc.raw v(diff) v(y) v(xrx.o2) v(vdd) i(vvdd)
.endc

.end
