* clamp_event_hbm_ls: the HBM network with the series inductance of the standard tester model, 7.5 uH

* Every node starts at 0 V (uic), as on an unpowered chip, and the network's
* capacitor starts charged.
chbm hbm 0 100p ic=2000
rhbm hbm coil 1.5k
lhbm coil iovdd 7.5u
rcore vdd 0 1g

* The default trapezoidal rule stalls in the tail at ss (timestep too small at 1.4 us).
.option method=gear
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 0.1n 4u 0 50n uic
if time[length(time)-1] < 3.999u
  echo "error: clamp_event_hbm_ls stopped at its step limit"
  quit 1
end
write clamp_event_hbm_ls.raw
.endc

.end
