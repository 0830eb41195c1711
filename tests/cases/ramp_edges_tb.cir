ramp measurement, window and crossing edges
* Test input for the ramp measurement. The rail ramps 0 to 6 V in 10 ns and
* reaches 2.0 V at 10/3 ns. Each drive vector is one case, chosen by passing
* its name as the prefix.
*   start_before  dip to 1.0 V at 3.30 ns, 2.0 V at the window start
*   start_after   dip to 1.0 V at 3.37 ns
*   end_before    dip to 1.0 V at 9.97 ns
*   end_after     dip to 1.0 V at 10.03 ns, 1.9 V at the ramp end
*   fall_before   falls through 0.7 V at 29.99 ns
*   fall_after    falls through 0.7 V at 30.01 ns
*   fall_early    already 0.5 V at the ramp end
*   fall_never    1.5 V to the end at 50 ns
*   order_a1 and order_b2 hold p (least 1.1 V at 5 ns, through 0.7 V at 44 ns),
*   order_a2 and order_b1 hold q (least 1.3 V at 6 ns, through 0.7 V at 34 ns).
* The 6k load draws 1 mA at most, so no trigger is found. Writes
* ramp_edges.txt, and ramp_bad_op.txt from an operating point.
Vrail iovdd 0 PWL(0 0 10n 6 50n 6)
Rload iovdd 0 6k

Vsb sb 0 PWL(0 2.5 3.25n 2.5 3.30n 1.0 3.35n 2.5 50n 2.5)
Vsa sa 0 PWL(0 2.5 3.32n 2.5 3.37n 1.0 3.42n 2.5 50n 2.5)
Veb eb 0 PWL(0 2.5 9.92n 2.5 9.97n 1.0 10.02n 2.5 50n 2.5)
Vea ea 0 PWL(0 2.5 9.98n 2.5 10.03n 1.0 10.08n 2.5 50n 2.5)

Vfb fb 0 PWL(0 1.5 25.99n 1.5 30.99n 0.5 50n 0.5)
Vfa fa 0 PWL(0 1.5 26.01n 1.5 31.01n 0.5 50n 0.5)
Vfe fe 0 PWL(0 1.5 8n 1.5 9n 0.5 50n 0.5)
Vfn fn 0 1.5

Vp p 0 PWL(0 2.5 4n 2.5 5n 1.1 6n 2.5 35n 2.5 45n 0.5 50n 0.5)
Vq q 0 PWL(0 2.5 5n 2.5 6n 1.3 7n 2.5 25n 2.5 35n 0.5 50n 0.5)

.control
set num_threads=1
set filetype=ascii
tran 1n 50n
let start_before = v(sb)
let start_after = v(sa)
let end_before = v(eb)
let end_after = v(ea)
let fall_before = v(fb)
let fall_after = v(fa)
let fall_early = v(fe)
let fall_never = v(fn)
let order_a1 = v(p)
let order_a2 = v(q)
let order_b1 = v(q)
let order_b2 = v(p)
write ramp_edges.txt v(iovdd) i(vrail) start_before start_after end_before end_after fall_before fall_after fall_early fall_never order_a1 order_a2 order_b1 order_b2
op
write ramp_bad_op.txt
.endc
.end
