* clamp_event_cold: lv clamp tile, rail from 0 to 3.6 V in 10 us, run at -40 C

vrail iovdd 0 pwl(0 0 10u 3.6)
vcore vdd 0 0
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 10n 50u 0 0.5u
if time[length(time)-1] < 49.99u
  echo "error: clamp_event_cold stopped at its step limit"
  quit 1
end
write clamp_event_cold.raw
.endc

.end
