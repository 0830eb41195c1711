* clamp_powerup: rail current of the lv clamp tile while the rail rises to vddio in 10 us

.param vddio=3.3

vrail iovdd 0 pwl(0 0 10u {vddio} 12u {vddio})
vcore vdd 0 0
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of 12 us is void.
stop after 100000
tran 5n 12u
if time[length(time)-1] < 11.999u
  echo "error: clamp_powerup stopped at its step limit"
  quit 1
end
let rail_ma = -i(vrail)*1e3
meas tran peak_ma max rail_ma from=0 to=10u
.endc

.end
