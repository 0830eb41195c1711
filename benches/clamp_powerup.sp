* clamp_powerup: rail current of the lv clamp tile while the rail rises to vddio in 10 us

.param vddio=3.3

vrail iovdd 0 pwl(0 0 10u {vddio} 12u {vddio})
vcore vdd 0 0
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1
tran 5n 12u
meas tran peak_ma max -i(vrail)*1e3 from=0 to=10u
.endc

.end
