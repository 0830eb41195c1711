* clamp_event_powerup: lv clamp tile, rail from 0 to vddio in a ramp of rise seconds

.param rise=1u

vrail iovdd 0 pwl(0 0 {rise} {vddio})
vcore vdd 0 0
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 1n 5u 0 50n
if time[length(time)-1] < 4.999u
  echo "error: clamp_event_powerup stopped at its step limit"
  quit 1
end
write clamp_event_powerup.raw
.endc

.end
