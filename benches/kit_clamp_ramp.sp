* kit_clamp_ramp: the kit's power clamp sg13g2_IOPadIOVdd, rail ramped from 0 to 6 V in 10 ns and held

* The kit netlist ties the bodies of its rppd resistors to sub!, which ngspice keeps
* local to each instance and leaves floating. It is made global here and held at iovss.
.global sub!

vrail iovdd 0 pwl(0 0 10n 6 310n 6)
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

* The step limit bounds the run; a run that stops short of 310 ns is void.
stop after 100000
tran 10p 310n 0 20p
if time[length(time)-1] < 309.99n
  echo "error: kit_clamp_ramp stopped at the step limit"
  quit 1
end

let gs_clamp = v(xdut.ngate) - v(iovss)
let rail_ma = -i(vrail)*1e3
set filetype=ascii
write ramp.raw v(iovdd) i(vrail) gs_clamp

* gate drive from the rail passing 2 V to the ramp end
meas tran t_2v when v(iovdd)=2 rise=1
meas tran gate_min_v min gs_clamp from=$&t_2v to=10n
meas tran ngate_min_v min gs_clamp

* hold after the ramp end
meas tran gate_at_end find gs_clamp at=10n
meas tran gate_hold_min min gs_clamp from=10n to=310n
if gate_at_end < 0.7
  let on_ns = 0
else
  if gate_hold_min >= 0.7
    echo "note: the drive is still above 0.7 V at 310 ns, so on_ns is a lower bound"
    let on_ns = 300
  else
    meas tran t_off when gs_clamp=0.7 fall=1 td=10n
    let on_ns = (t_off - 10n)*1e9
  end
end

* trigger
meas tran rail_peak_ma max rail_ma
if rail_peak_ma < 10
  echo "error: the rail current never reaches 10 mA"
  quit 1
end
meas tran t_trigger when rail_ma=10 rise=1
meas tran trigger_v find v(iovdd) at=$&t_trigger

print gate_min_v on_ns trigger_v rail_peak_ma ngate_min_v
.endc

.end
