* rx_equal: iris_rx stepped from each complementary pair to both legs at vdd, Y into one sg13g2_inv_1

vvdd vdd 0 {vdd}

* PADP held at vdd, PADN rises to it
iibp vdd ibp 100u
vpadp1 padp1 0 {vdd}
vpadn1 padn1 0 pwl(0 {vdd - 0.2} 20n {vdd - 0.2} 21n {vdd})
xrxp padp1 padn1 ibp yp vdd 0 iris_rx
xinvp zp yp vdd 0 sg13g2_inv_1

* PADN held at vdd, PADP rises to it
iibn vdd ibn 100u
vpadp2 padp2 0 pwl(0 {vdd - 0.2} 20n {vdd - 0.2} 21n {vdd})
vpadn2 padn2 0 {vdd}
xrxn padp2 padn2 ibn yn vdd 0 iris_rx
xinvn zn yn vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 10p 40n
meas tran y_from_p_before find v(yp) at=19n
meas tran y_from_p find v(yp) at=40n
meas tran y_from_n_before find v(yn) at=19n
meas tran y_from_n find v(yn) at=40n
.endc

.end
