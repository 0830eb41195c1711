* finger_on: rail voltage of the clamp stack at the 2 kV HBM peak, gates driven to the rail

* fingers is the finger count of iris_clamp_lv; each finger takes its share of the peak
.param fingers=16
.param peak=1.33

irail 0 rail {peak/fingers}
xdut rail 0 rail rail rail iris_clamp_finger

.control
set num_threads=1
op
let rail_v = v(rail)
print rail_v
.endc

.end
