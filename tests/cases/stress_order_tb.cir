overstress reader, worst device in both orders
* Written by hand for the overstress tests. Run beside the kit's .spiceinit
* with PDK=ihp-sg13g2, it writes stress_order_a.txt (XA gd 1.25 V, XB sb 1.10 V)
* and stress_order_b.txt (XA gd 1.10 V, XB sb 1.25 V).
.lib cornerMOSlv.lib mos_tt
.include stress_order.spice

Vad ad 0 0.2
Vag ag 0 1.45
Vas as 0 0.5
Vab ab 0 0.4
Vbd bd 0 0.6
Vbg bg 0 0.5
Vbs bs 0 1.3
Vbb bb 0 0.2
xdut ad ag as ab bd bg bs bb stress_order_cell

.control
set num_threads=1
set filetype=ascii
op
write stress_order_a.txt
alter vag dc=1.3
alter vbs dc=1.45
op
write stress_order_b.txt
.endc
.end
