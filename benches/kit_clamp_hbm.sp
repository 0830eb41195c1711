* kit_clamp_hbm: 100 pF at 2 kV through 1.5 kohm into the unpowered rail of the kit's power clamp sg13g2_IOPadIOVdd

* The kit netlist ties the bodies of its rppd resistors to sub!, which ngspice keeps
* local to each instance and leaves floating. It is made global here and held at iovss.
.global sub!

* Every node starts at 0 V (uic), as on an unpowered chip, and the network's
* capacitor starts charged. The kit cell leaves its vdd pin unconnected.
chbm hbm 0 100p ic=2000
rhbm hbm iovdd 1.5k
viovss iovss 0 0
rcore vdd 0 1g
vvss vss 0 0
vsub sub! iovss 0
xdut vss vdd iovss iovdd sg13g2_IOPadIOVdd

.control
set num_threads=1

* The transit time of the kit's darea model (the dantenna diode on the clamp gate) is set
* to 0, because the transient otherwise stalls at femtosecond steps near 0.11 V of reverse
* bias. It matters only in forward bias, which ngate_min_v shows the gate never reaches.
altermod darea tt=0

* The step limit bounds the run; a run that stops short of 4 us is void.
stop after 5000
tran 0.1n 4u 0 2n uic
if time[length(time)-1] < 3.999u
  echo "error: kit_clamp_hbm stopped at the step limit"
  quit 1
end

let gs_clamp = v(xdut.ngate) - v(iovss)

meas tran rail_10ns_v find v(iovdd) at=10n
meas tran rail_50ns_v find v(iovdd) at=50n
meas tran rail_100ns_v find v(iovdd) at=100n
meas tran ngate_min_v min gs_clamp

* release, the last fall of the gate drive through 0.7 V
* A when measure with no crossing prints an error line, so it runs only when a fall exists.
meas tran gate_peak_v max gs_clamp
meas tran gate_last_v find gs_clamp at=4u
let release_s = 0
if gate_last_v >= 0.7
  echo "note: the gate drive is still above 0.7 V at 4 us, so release_ns is a lower bound"
  let release_ns = 4000
else
  if gate_peak_v < 0.7
    echo "note: the gate drive never reaches 0.7 V, so release_ns is 0"
    let release_ns = 0
  else
    meas tran t_release when gs_clamp=0.7 fall=last
    let release_s = t_release
    let release_ns = t_release*1e9
  end
end

* windows after and up to the release
let end_s = 4u
let cap_s = 2u
if release_s > 0
  let end_s = release_s + 2u
  if end_s > 4u
    echo "note: the release is later than 2 us, so rail_end_v is read at 4 us"
    let end_s = 4u
  end
  if release_s < 2u
    let cap_s = release_s
  end
end
meas tran rail_end_v find v(iovdd) at=$&end_s
meas tran gate_max_v max gs_clamp from=0 to=$&cap_s

print rail_10ns_v rail_50ns_v rail_100ns_v release_ns rail_end_v gate_max_v ngate_min_v
.endc

.end
