* tx_hand_tb: hand-made tx waveforms, 8 bits at 2 Gb/s measured from 1 ns

* Input bits from 0 ns: 0 1 | 0 1 1 0 1 0 0 1 | 0 1. Each edge takes 50 ps and is centred on its
* boundary. PADP follows 100 ps later and PADN, inverted, 120 ps later, so the delay is 110 ps,
* both mid levels are 1.1 V and the output bit centres fall 360 ps after each boundary.
vabase abase 0 pwl(0 0 475p 0 525p 1.2 975p 1.2 1025p 0 1475p 0 1525p 1.2 2475p 1.2 2525p 0
+ 2975p 0 3025p 1.2 3475p 1.2 3525p 0 4475p 0 4525p 1.2 4975p 1.2 5025p 0 5475p 0 5525p 1.2)
vpbase pbase 0 pwl(0 1.0 575p 1.0 625p 1.2 1075p 1.2 1125p 1.0 1575p 1.0 1625p 1.2
+ 2575p 1.2 2625p 1.0 3075p 1.0 3125p 1.2 3575p 1.2 3625p 1.0 4575p 1.0 4625p 1.2
+ 5075p 1.2 5125p 1.0 5575p 1.0 5625p 1.2)
vnbase nbase 0 pwl(0 1.2 595p 1.2 645p 1.0 1095p 1.0 1145p 1.2 1595p 1.2 1645p 1.0
+ 2595p 1.0 2645p 1.2 3095p 1.2 3145p 1.0 3595p 1.0 3645p 1.2 4595p 1.2 4645p 1.0
+ 5095p 1.0 5145p 1.2 5595p 1.2 5645p 1.0)

* PADP 990 and 1010 ps behind the input, either side of the two-bit reach of the delay
vp990 p990 0 pwl(0 1.0 1465p 1.0 1515p 1.2 1965p 1.2 2015p 1.0 2465p 1.0 2515p 1.2
+ 3465p 1.2 3515p 1.0 3965p 1.0 4015p 1.2 4465p 1.2 4515p 1.0 5465p 1.0 5515p 1.2 5965p 1.2 6015p 1.0)
vp1010 p1010 0 pwl(0 1.0 1485p 1.0 1535p 1.2 1985p 1.2 2035p 1.0 2485p 1.0 2535p 1.2
+ 3485p 1.2 3535p 1.0 3985p 1.0 4035p 1.2 4485p 1.2 4535p 1.0 5485p 1.0 5535p 1.2 5985p 1.2 6035p 1.0)

* unit steps over the centre of measured bits 1, 3, 5 and 7, clear of every pad edge
vbit1 bit1 0 pwl(0 0 1680p 0 1700p 1 1960p 1 1980p 0)
vbit3 bit3 0 pwl(0 0 2680p 0 2700p 1 2960p 1 2980p 0)
vbit5 bit5 0 pwl(0 0 3680p 0 3700p 1 3960p 1 3980p 0)
vbit7 bit7 0 pwl(0 0 4680p 0 4700p 1 4960p 1 4980p 0)
vglitch glitch 0 pwl(0 0 1985p 0 1995p 1 2005p 1 2015p 0)

* sources as the bench names them: 0.64 mA from vdd, 0.1 mA from iovdd and from the
* reference, 2 mA from each far-end source: 1.2 V * 4.74 mA + 3.3 V * 0.1 mA = 6.018 mW
vvdd vdd 0 1.2
ivdd vdd 0 0.64m
viovdd iovdd 0 3.3
iiovdd iovdd 0 0.1m
vref ref 0 1.2
iref ref 0 0.1m
vfarp farp 0 1.2
ifarp farp 0 2m
vfarn farn 0 1.2
ifarn farn 0 2m

.control
set num_threads=1
tran 5p 6n
let a = v(abase)

* swing of 200 mV
let padp = v(pbase)
let padn = v(nbase)
write tx_hand_base.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
set filetype=ascii
write tx_hand_ascii.txt a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
set filetype=binary
write tx_hand_no_padn.raw a padp v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* swing scaled either side of 150 and 300 mV
let padp = 1.2 - 0.7475*(1.2 - v(pbase))
let padn = 1.2 - 0.7475*(1.2 - v(nbase))
write tx_hand_149.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = 1.2 - 0.7525*(1.2 - v(pbase))
let padn = 1.2 - 0.7525*(1.2 - v(nbase))
write tx_hand_150.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = 1.2 - 1.4975*(1.2 - v(pbase))
let padn = 1.2 - 1.4975*(1.2 - v(nbase))
write tx_hand_299.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = 1.2 - 1.5025*(1.2 - v(pbase))
let padn = 1.2 - 1.5025*(1.2 - v(nbase))
write tx_hand_300.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* one pad worse than the other, in both orders
let padp = v(pbase) - 0.010*v(bit1)
let padn = v(nbase) - 0.005*v(bit3)
write tx_hand_p_worse.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = v(pbase) - 0.005*v(bit1)
let padn = v(nbase) - 0.010*v(bit3)
write tx_hand_n_worse.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* an early 1 bit of PADP worse than a late one, and the reverse
let padp = v(pbase) - 0.015*v(bit1) - 0.010*v(bit7)
let padn = v(nbase)
write tx_hand_one_early.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = v(pbase) - 0.010*v(bit1) - 0.015*v(bit7)
write tx_hand_one_late.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* the same for the 0 bits of PADP
let padp = v(pbase) + 0.015*v(bit3) + 0.010*v(bit5)
write tx_hand_zero_early.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = v(pbase) + 0.010*v(bit3) + 0.015*v(bit5)
write tx_hand_zero_late.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* bit errors: a 1 bit of PADP read low, a 0 bit of PADN read high, and both
let padp = v(pbase) - 0.15*v(bit1)
let padn = v(nbase)
write tx_hand_error_one.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = v(pbase)
let padn = v(nbase) + 0.15*v(bit1)
write tx_hand_error_zero.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = v(pbase) - 0.15*v(bit1)
write tx_hand_error_both.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* pads swapped, and PADP stuck high
let padp = v(nbase)
let padn = v(pbase)
write tx_hand_swapped.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = 0*v(pbase) + 1.2
let padn = v(nbase)
write tx_hand_stuck.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* PADP late by just under and just over two bits
let padp = v(p990)
let padn = v(nbase)
write tx_hand_late_990.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
let padp = v(p1010)
write tx_hand_late_1010.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* the input dips for 20 ps at the boundary of measured bits 1 and 2, which are both 1
let a = v(abase) - 1.2*v(glitch)
write tx_hand_glitch.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)

* energy just under 3 pJ: 0.62 mA from vdd gives 5.994 mW
alter ivdd dc=0.62m
tran 5p 6n
let a = v(abase)
let padp = v(pbase)
let padn = v(nbase)
write tx_hand_energy_under.raw a padp padn v(vdd) v(iovdd) v(ref) v(farp) v(farn) i(vvdd) i(viovdd) i(vref) i(vfarp) i(vfarn)
.endc

.end
