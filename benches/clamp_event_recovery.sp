* clamp_event_recovery: lv clamp tile fired on a powered rail, 6 V for 100 ns with 10 ns edges

vrail iovdd 0 pwl(0 {vddio} 10n {vddio} 20n 6 120n 6 130n {vddio})
vcore vdd 0 {vdd}
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 1n 30u 0 0.25u
if time[length(time)-1] < 29.99u
  echo "error: clamp_event_recovery stopped at its step limit"
  quit 1
end
write clamp_event_recovery.raw
.endc

.end
