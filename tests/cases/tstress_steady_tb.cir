transient overstress reader against the steady reading
* Written by hand for the transient overstress tests. Run beside the kit's .spiceinit with
* PDK=ihp-sg13g2, it writes the operating point to tstress_steady_op.raw (ASCII) and then a
* transient from the same point to tstress_steady_tran.raw (binary). The sources start at their
* DC values, so the transient at 0 s is the operating point.
.lib cornerMOSlv.lib mos_tt
.include tstress_steady.spice

Vrail rail 0 PWL(0 2.6 2n 3.3 10n 3.3)
Vg1 g1 0 PWL(0 0.7 3n 1.2 10n 1.2)
Vg2 g2 0 PWL(0 1.9 4n 0.4 10n 0.4)
Vgp gp 0 1.1
xdut rail g1 g2 gp 0 tstress_steady

.control
set num_threads=1
op
set filetype=ascii
write tstress_steady_op.raw
set filetype=binary
tran 0.1n 10n
write tstress_steady_tran.raw
.endc
.end
