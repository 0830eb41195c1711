* rx_hand_tb: behavioural receivers on the rx bench's sources, 8 bits at 2 Gb/s measured from 1 ns

* Input bits from 0 ns: 0 1 | 0 1 1 0 1 0 0 1 | 0 1, each edge 50 ps long and centred on its
* boundary, so the measured bits hold four 1s, four 0s and six edges (three of each sense).
* Each receiver compares the input difference, delayed on a matched line, with its own offset.
* The difference ramps by 2 amp_mv in 50 ps, so an output rises 25 ps * offset / amp_mv after
* the delay and falls as much before it, and a receiver resolves an amplitude above its offset.

.param amp_mv=200
.param offy=0 offys=0 offy35=0 tdy=100p tdys=300p
.param offsety={offy + (amp_mv == 35 ? offy35 : 0)}

* 380 uA from vdd and 100 uA from the reference
vvdd vdd 0 1.2
ivdd vdd 0 0.38m
vref ref 0 1.2
iref ref 0 0.1m

vcm cm 0 1.1
vmid mid 0 0.6
va a 0 pwl(0 0 475p 0 525p 1.2 975p 1.2 1025p 0 1475p 0 1525p 1.2 2475p 1.2 2525p 0
+ 2975p 0 3025p 1.2 3475p 1.2 3525p 0 4475p 0 4525p 1.2 4975p 1.2 5025p 0 5475p 0 5525p 1.2)
einp inp cm a mid {amp_mv * 1e-3 / 1.2}
einn inn cm mid a {amp_mv * 1e-3 / 1.2}

* receivers
ed d 0 inp inn 1
ty d 0 dy 0 z0=50 td={tdy}
rdy dy 0 50
tys d 0 dys 0 z0=50 td={tdys}
rdys dys 0 50
by y 0 v = 0.6 + 0.6 * tanh((v(dy) - offsety * 1e-3) * 2000)
bys ys 0 v = 0.6 + 0.6 * tanh((v(dys) - offys * 1e-3) * 2000)

.control
set num_threads=1

* pass18: both receivers resolve the whole list
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_pass18_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end
set filetype=ascii
write rx_hand_pass18_18.txt v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
set filetype=binary

* pass50: Y fails 35 mV with its 1s read as 0, Y behind 200 ohm fails 50 mV with its 0s read as 1
alterparam offy = 40
alterparam offys = -60
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_pass50_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end

* pass70: the reverse
alterparam offy = -60
alterparam offys = 40
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_pass70_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end

* fail100: Y fails the largest amplitude of the list
alterparam offy = 110
alterparam offys = 0
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_fail100_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end

* again: Y fails 35 mV alone and resolves 25 and 18 mV
alterparam offy = 0
alterparam offy35 = 40
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_again_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end

* late990 and late1010: Y 990 and 1010 ps behind the input, either side of the two-bit reach
alterparam offy35 = 0
alterparam tdy = 990p
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_late990_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end
alterparam tdy = 1010p
foreach mv 200 100 70 50 35 25 18
  alterparam amp_mv = $mv
  reset
  tran 1p 6n 0 1p
  write rx_hand_late1010_{$mv}.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
end

* inputs that the bench would not make
alterparam tdy = 100p
alterparam amp_mv = 60
reset
tran 1p 6n 0 1p
write rx_hand_amp60.raw v(inp) v(inn) v(y) v(ys) v(vdd) i(vvdd) i(vref)
alterparam amp_mv = 50
reset
tran 1p 6n 0 1p
write rx_hand_no_ys.raw v(inp) v(inn) v(y) v(vdd) i(vvdd) i(vref)
* A let on a node's name replaces that node's vector, so both legs are copied first.
let legp = v(inp)
let legn = v(inn)
let inp = legp + 0.002
let inn = legn
write rx_hand_off_centre.raw inp inn v(y) v(ys) v(vdd) i(vvdd) i(vref)
let inp = legp + 0.01
let inn = legn + 0.01
write rx_hand_common_mode.raw inp inn v(y) v(ys) v(vdd) i(vvdd) i(vref)
.endc

.end
