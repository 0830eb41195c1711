ramp measurement, hand case
* Test input for the ramp measurement, three stacked devices on a 0 to 6 V rail
* ramp of 10 ns. The rail reaches 2.0 V at 10/3 ns. Over the window to 10 ns
* gs_m2 is least, 1.2 V at 7 ns. The least drive falls below 0.7 V at 43 ns
* (gs_m1), 33 ns after the ramp. The load and clamp currents together reach
* 10 mA at 70/10.1 ns, where the rail is at 42/10.1 = 4.158416 V.
* Writes ramp_hand_binary.bin and ramp_hand_ascii.txt from the same run.
Vrail iovdd 0 PWL(0 0 10n 6 60n 6)
Rload iovdd 0 6k
Iclamp iovdd 0 PWL(0 0 6n 0 8n 20m 60n 20m)

Vg1 g1 0 PWL(0 0 5n 3 20n 3 50n 0 60n 0)
Vg2 g2 0 4
Vs2 s2 0 PWL(0 0 3n 1 7n 2.8 9n 1 40n 1 55n 4 60n 4)
E3 s3 0 iovdd 0 0.25

.control
set num_threads=1
tran 1n 60n
let gs_m1 = v(g1)
let gs_m2 = v(g2) - v(s2)
let gs_m3 = v(iovdd) - v(s3)
write ramp_hand_binary.bin v(iovdd) i(vrail) gs_m1 gs_m2 gs_m3
set filetype=ascii
write ramp_hand_ascii.txt v(iovdd) i(vrail) gs_m1 gs_m2 gs_m3
.endc
.end
