ramp measurement, trigger edge
* Test input for the ramp measurement. A resistive load on the 0 to 6 V ramp
* draws 6 V / 600.1 = 9.9983 mA at most in the first run, which stays under
* the 10 mA trigger. The second run with 599.9 draws 10 mA at 5.999 V.
* Writes ramp_trigger_under.bin and ramp_trigger_over.bin, both binary.
Vrail iovdd 0 PWL(0 0 10n 6 30n 6)
Rload iovdd 0 600.1
Vg g 0 PWL(0 0 5n 2.5 30n 2.5)

.control
set num_threads=1
tran 1n 30n
let gs_m1 = v(g)
write ramp_trigger_under.bin v(iovdd) i(vrail) gs_m1
alter rload 599.9
tran 1n 30n
let gs_m1 = v(g)
write ramp_trigger_over.bin v(iovdd) i(vrail) gs_m1
.endc
.end
