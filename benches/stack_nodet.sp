* stack_nodet: the 16 fingers of the clamp tile under the 0 to 6 V ramp, gates held as on a steady rail
* A study deck, not a sign-off bench: run with ngspice -b beside the kit's .spiceinit, PDK=ihp-sg13g2.
* For ss, use mos_ss, res_wcs and .temp 125.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.include ../cells/iris_clamp_finger.spice
vrail rail 0 pwl(0 0 10n 6 310n 6)
ed d 0 rail 0 0.3333333
ec c 0 rail 0 0.6666667
xf1 rail 0 0 d c iris_clamp_finger
xf2 rail 0 0 d c iris_clamp_finger
xf3 rail 0 0 d c iris_clamp_finger
xf4 rail 0 0 d c iris_clamp_finger
xf5 rail 0 0 d c iris_clamp_finger
xf6 rail 0 0 d c iris_clamp_finger
xf7 rail 0 0 d c iris_clamp_finger
xf8 rail 0 0 d c iris_clamp_finger
xf9 rail 0 0 d c iris_clamp_finger
xf10 rail 0 0 d c iris_clamp_finger
xf11 rail 0 0 d c iris_clamp_finger
xf12 rail 0 0 d c iris_clamp_finger
xf13 rail 0 0 d c iris_clamp_finger
xf14 rail 0 0 d c iris_clamp_finger
xf15 rail 0 0 d c iris_clamp_finger
xf16 rail 0 0 d c iris_clamp_finger
.control
set num_threads=1
tran 50p 310n
let rail_ma = -i(vrail)*1e3
meas tran peak_ma max rail_ma
meas tran end_ma find rail_ma at=300n
.endc
.end
