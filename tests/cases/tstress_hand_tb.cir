transient overstress hand reading, two devices on PWL sources
* Written by hand for the transient overstress tests. Run beside the kit's .spiceinit with
* PDK=ihp-sg13g2, it writes tstress_hand.raw (binary). XA gs follows ag, a 1.6 V triangle peaking
* at 5 ns; XB ds and db follow bs, a triangle from 0.6 V to 2.0 V at 12 ns, with bg at half of bs.
.lib cornerMOSlv.lib mos_tt
.include tstress_hand.spice

Vad ad 0 0.3
Vag ag 0 PWL(0 0 2n 0 5n 1.6 8n 0 20n 0)
Vbs bs 0 PWL(0 0.6 10n 0.6 12n 2.0 14n 0.6 20n 0.6)
Ebg bg 0 bs 0 0.5
xdut ad ag bg bs 0 tstress_hand

.control
set num_threads=1
tran 0.1n 20n
write tstress_hand.raw
.endc
.end
