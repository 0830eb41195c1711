* clamp_ramp: lv clamp tile under a 0 to 6 V rise of 10 ns, held for 300 ns

vrail iovdd 0 pwl(0 0 10n 6 310n 6)
vcore vdd 0 0
xdut iovdd 0 vdd 0 iris_clamp_lv

.control
set num_threads=1

* The step count bounds the run; one that stops short of 310 ns is void.
stop after 200000
tran 50p 310n
if time[length(time)-1] < 309.99n
  echo "error: clamp_ramp stopped at its step limit"
  quit 1
end

* gate-source voltage of every stack device
let gs_bottom = v(xdut.f)
let gs_f1_mid = v(xdut.d) - v(xdut.xf1.mid1)
let gs_f1_top = v(xdut.c) - v(xdut.xf1.mid2)
let gs_f2_mid = v(xdut.d) - v(xdut.xf2.mid1)
let gs_f2_top = v(xdut.c) - v(xdut.xf2.mid2)
let gs_f3_mid = v(xdut.d) - v(xdut.xf3.mid1)
let gs_f3_top = v(xdut.c) - v(xdut.xf3.mid2)
let gs_f4_mid = v(xdut.d) - v(xdut.xf4.mid1)
let gs_f4_top = v(xdut.c) - v(xdut.xf4.mid2)
let gs_f5_mid = v(xdut.d) - v(xdut.xf5.mid1)
let gs_f5_top = v(xdut.c) - v(xdut.xf5.mid2)
let gs_f6_mid = v(xdut.d) - v(xdut.xf6.mid1)
let gs_f6_top = v(xdut.c) - v(xdut.xf6.mid2)
let gs_f7_mid = v(xdut.d) - v(xdut.xf7.mid1)
let gs_f7_top = v(xdut.c) - v(xdut.xf7.mid2)
let gs_f8_mid = v(xdut.d) - v(xdut.xf8.mid1)
let gs_f8_top = v(xdut.c) - v(xdut.xf8.mid2)
let gs_f9_mid = v(xdut.d) - v(xdut.xf9.mid1)
let gs_f9_top = v(xdut.c) - v(xdut.xf9.mid2)
let gs_f10_mid = v(xdut.d) - v(xdut.xf10.mid1)
let gs_f10_top = v(xdut.c) - v(xdut.xf10.mid2)
let gs_f11_mid = v(xdut.d) - v(xdut.xf11.mid1)
let gs_f11_top = v(xdut.c) - v(xdut.xf11.mid2)
let gs_f12_mid = v(xdut.d) - v(xdut.xf12.mid1)
let gs_f12_top = v(xdut.c) - v(xdut.xf12.mid2)
let gs_f13_mid = v(xdut.d) - v(xdut.xf13.mid1)
let gs_f13_top = v(xdut.c) - v(xdut.xf13.mid2)
let gs_f14_mid = v(xdut.d) - v(xdut.xf14.mid1)
let gs_f14_top = v(xdut.c) - v(xdut.xf14.mid2)
let gs_f15_mid = v(xdut.d) - v(xdut.xf15.mid1)
let gs_f15_top = v(xdut.c) - v(xdut.xf15.mid2)
let gs_f16_mid = v(xdut.d) - v(xdut.xf16.mid1)
let gs_f16_top = v(xdut.c) - v(xdut.xf16.mid2)
write clamp_ramp.raw v(iovdd) i(vrail) gs_bottom gs_f1_mid gs_f1_top gs_f2_mid gs_f2_top gs_f3_mid gs_f3_top gs_f4_mid gs_f4_top gs_f5_mid gs_f5_top gs_f6_mid gs_f6_top gs_f7_mid gs_f7_top gs_f8_mid gs_f8_top gs_f9_mid gs_f9_top gs_f10_mid gs_f10_top gs_f11_mid gs_f11_top gs_f12_mid gs_f12_top gs_f13_mid gs_f13_top gs_f14_mid gs_f14_top gs_f15_mid gs_f15_top gs_f16_mid gs_f16_top
.endc

.end
