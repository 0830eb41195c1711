* clamp_event_step: lv clamp tile, rail stepped from vddio to 3.6 V and back with 1 ns edges

vrail iovdd 0 pwl(0 {vddio} 10n {vddio} 11n 3.6 5.01u 3.6 5.011u {vddio})
vcore vdd 0 {vdd}
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 0.1n 10u 0 0.1u
if time[length(time)-1] < 9.999u
  echo "error: clamp_event_step stopped at its step limit"
  quit 1
end
write clamp_event_step.raw
.endc

.end
