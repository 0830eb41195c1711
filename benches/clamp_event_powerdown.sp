* clamp_event_powerdown: lv clamp tile, rail from vddio to 0 in 100 ns

vrail iovdd 0 pwl(0 {vddio} 10n {vddio} 110n 0)
vcore vdd 0 0
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 1n 5u 0 50n
if time[length(time)-1] < 4.999u
  echo "error: clamp_event_powerdown stopped at its step limit"
  quit 1
end
write clamp_event_powerdown.raw
.endc

.end
