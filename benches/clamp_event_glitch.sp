* clamp_event_glitch: lv clamp tile on a powered rail, +0.6 V for 20 ns with 1 ns edges

vrail iovdd 0 pwl(0 {vddio} 10n {vddio} 11n {vddio+0.6} 31n {vddio+0.6} 32n {vddio})
vcore vdd 0 {vdd}
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of its end is void.
stop after 1000
tran 0.1n 2u 0 20n
if time[length(time)-1] < 1.999u
  echo "error: clamp_event_glitch stopped at its step limit"
  quit 1
end
write clamp_event_glitch.raw
.endc

.end
