* kit_clamp_recovery: the kit's power clamp sg13g2_IOPadIOVdd on a powered rail, 6 V for 100 ns with 10 ns edges

* The kit netlist ties the bodies of its rppd resistors to sub!, which ngspice keeps
* local to each instance and leaves floating. It is made global here and held at iovss.
.global sub!

vrail iovdd 0 pwl(0 {vddio} 10n {vddio} 20n 6 120n 6 130n {vddio})
viovss iovss 0 0
vcore vdd 0 {vdd}
vvss vss 0 0
vsub sub! iovss 0
xdut vss vdd iovss iovdd sg13g2_IOPadIOVdd

.control
set num_threads=1

* The transit time of the kit's darea model (the dantenna diode on the clamp gate) is set
* to 0, because the transient otherwise stalls at femtosecond steps near 0.11 V of reverse
* bias. It matters only in forward bias, which ngate_min_v shows the gate never reaches.
altermod darea tt=0

* The step limit bounds the run; a run that stops short of 2.2 us is void.
stop after 5000
tran 1n 2.2u 0 1n
if time[length(time)-1] < 2.1999u
  echo "error: kit_clamp_recovery stopped at the step limit"
  quit 1
end

* The inverter's input is res_cap, so its nmos and capmos devices see res_cap - iovss
* and its pmos devices res_cap - iovdd. The pmos figure is the largest magnitude.
let gs_clamp = v(xdut.ngate) - v(iovss)
let gs_inverter_n = v(xdut.res_cap) - v(iovss)
let gs_inverter_p = abs(v(xdut.res_cap) - v(iovdd))
let rail_ma = -i(vrail)*1e3

* conduction window
meas tran gate_max_v max gs_clamp from=10n to=2.12u
meas tran gate_end_v find gs_clamp at=2.12u
meas tran inv_n_gate_max_v max gs_inverter_n from=10n to=2.12u
meas tran inv_p_gate_max_v max gs_inverter_p from=10n to=2.12u
meas tran ngate_min_v min gs_clamp

meas tran peak_ma max rail_ma

print gate_max_v gate_end_v peak_ma inv_n_gate_max_v inv_p_gate_max_v ngate_min_v
.endc

.end
