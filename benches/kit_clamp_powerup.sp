* kit_clamp_powerup: the kit's power clamp sg13g2_IOPadIOVdd, rail rising from 0 to vddio in 10 us

* The kit netlist ties the bodies of its rppd resistors to sub!, which ngspice keeps
* local to each instance and leaves floating. It is made global here and held at iovss.
.global sub!

vrail iovdd 0 pwl(0 0 10u {vddio} 12u {vddio})
viovss iovss 0 0
vcore vdd 0 {vdd}
vvss vss 0 0
vsub sub! iovss 0
xdut vss vdd iovss iovdd sg13g2_IOPadIOVdd

.control
set num_threads=1

* The kit's darea model, in the dantenna diode on the clamp gate, stalls the transient at
* femtosecond steps near 0.11 V of reverse bias, because its transit time, series resistance
* and soft breakdown act together. Its transit time is set to 0 here. It matters only in
* forward bias, and ngate_min_v shows that the gate never falls below iovss.
altermod darea tt=0

* The step limit bounds the run; a run that stops short of 12 us is void.
stop after 50000
tran 5n 12u 0 5n
if time[length(time)-1] < 11.999u
  echo "error: kit_clamp_powerup stopped at the step limit"
  quit 1
end

let rail_ma = -i(vrail)*1e3
let ngate_v = v(xdut.ngate) - v(iovss)
meas tran peak_ma max rail_ma from=0 to=10u
meas tran ngate_peak_v max ngate_v
meas tran ngate_min_v min ngate_v
print peak_ma ngate_peak_v ngate_min_v
.endc

.end
