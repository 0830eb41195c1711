The TX driver
=============

iris_tx drives a pair of pads with a steered current, as the TMDS output of the on-chip ESD
protection paper for the 3.4 Gbps HDMI interface does (section III). A tail of 4 mA flows into
one pad or the other, and the far end terminates each pad with 50 ohm to its own 1.2 V supply.
The pad that takes the current sits 200 mV below that supply (a 0), and the other sits at it
(a 1), so the single-ended swing is 200 mV and the differential swing 400 mV peak to peak. With
EN low the tail and both switches are off, the termination pulls both pads up, and both read 1.

.. code-block:: text

   PADP = A | !EN
   PADN = !A | !EN

The cell has no diode from a pad to VDD and no PMOS drain on a pad, because the far end may hold
a pad at its termination voltage while our VDD is off.

Circuit
-------

The switching pair M1 (drain towards PADN) and M2 (towards PADP) shares the tail node, and the
tail device M3 holds its current. M3 copies the reference current at IB 40 times: IB flows into
the diode-connected Mref (6/0.5 um), whose gate is M3's gate (240/0.5 um in 40 fingers of the
same 6 um). With EN low, Moff pulls that gate to VSS and takes the reference current itself, so
the tail is off and the bias tile sees no change in its load.

A thick-oxide sg13_hv_nmos cascode (Mc1, Mc2) sits between each pad and its switch. Its gate
node cg is fed from IOVDD through Rc (rhigh, about 200 kohm) and held by Cc, a 34 x 34 um
sg13_hv_nmos gate to VSS. When the chip is unpowered and a pad is zapped, cg stays near VSS for
about a microsecond, the cascode stays off and takes the pad voltage, and the thin-oxide switch
below it sees almost none. A schematic study found 3.5 V across the switch at tt and 0.67 A
without a cascode, over the thin-oxide drain breakdown of 2.0 to 2.7 V in the SG13G2 Process
Specification (section 2.1). The cascode itself is rated for 5.3 to 6.1 V (section 2.4). Powered, cg sits at 3.3 V and the cascode is fully on. Its source then
follows the pad, so the switch never sees more than the termination voltage.

The pre-driver makes the two switch gates from A and EN. gn (M1's gate) is A and gp (M2's gate)
is !A while EN is high. Each gate driver is an inverter with a strong pull-up (16 um PMOS) and a
weak pull-down (1.5 um NMOS), so that a gate rises faster than the other falls and the two cross
near 0.8 V. One switch then conducts through every edge, and the tail node stays above 0.19 V at
ss instead of collapsing. These pre-driver figures come from schematic runs of the sizes below
with the tx bench's load and pattern, made while sizing and not part of the sign-off. The drivers' PMOS run from vdd_en,
a supply that the header Mh switches off with EN low, while Mpn and Mpp pull both gates to VSS.

Sizing
------

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Device
     - Size
     - Reason
   * - M3, Mref
     - 240/0.5 um (40 x 6 um), 6/0.5 um
     - 40 to 1 from the 100 uA reference. The 0.5 um length keeps the copy within 8% at ss,
       where M3 sits at 0.37 V and Mref at 0.6 V.
   * - M1, M2
     - 80/0.13 um, 8 fingers of 10 um
     - Headroom at ss. Each 10 um of switch adds about 4.5 fF at the pad with the driver off,
       and 40 to 100 um is the useful range (lane review).
   * - Mc1, Mc2
     - sg13_hv_nmos 40/0.45 um, 4 fingers
     - The cascode's gate capacitance sits on the pad while powered. 40 um keeps cascode and
       switch near 170 fF at the pad (design review C1) at a 3% loss of tail current at ss.
   * - Rc, Cc
     - rhigh 0.5 um, 6 stripes of 9.715 um; sg13_hv_nmos 34/34 um
     - 200 kohm and about 5 pF at 3.3 V (1.6 pF at 0 V), a delay near 1 us (design review C2).
       Cc is thick oxide because it sees 3.3 V.
   * - Mdn, Mdp
     - PMOS 16 um, NMOS 1.5 um
     - Gates cross near 0.8 V. With a 2 um pull-down the crossing fell to 0.65 V and the tail
       node to 0.13 V at ss.
   * - Mh
     - 32 um
     - Feeds one driver's rising edge at a time with little drop.

The cell draws no current from IOVDD.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - A
     - input
     - Data. A high pulls PADN down.
   * - EN
     - input
     - Enable. Low turns the tail and both switches off, and both pads read high.
   * - IB
     - input
     - Tail reference, 100 uA into the cell, from the bias tile. The pin sits near 0.5 V.
   * - PADP, PADN
     - output
     - Current-mode pair, open drain through the cascodes, to a 50 ohm far-end termination.
   * - VDD, VSS
     - supply
     - 1.2 V supply of the pre-driver and the mirror.
   * - IOVDD
     - supply
     - 3.3 V, feeds only the cascode gates through Rc.

Layout
------

The cell is 83.5 x 54 um. The pads leave the bottom edge on Metal2 to Metal5 under the two
cascodes, which have a ptap1 guard ring of their own. The switching pair and the tail mirror
sit above them in a second ring, the switches centred under M3 so that the tail bus is short.
The pre-driver is an NMOS row on the mirror ring's upper side and a mirrored PMOS row with its
ntap1 strip, around a channel of Metal3 tracks, and Metal4 runs take gn, gp and IB down to the
switches and the mirror. Cc and Rc fill the right-hand column. The pins A, EN and IB are on
Metal4 at the top edge, VDD, VSS and IOVDD on Metal5, and TopMetal1 and TopMetal2 are left free
for the lane tile's rails.

Results
-------

The figures below come from the whole ``signoff run signoff/iris.toml`` on the sources of
commit 06c3cf1: the tx bench on the extracted cell (its spec rows and the figures that its
measurement printed), and the Liberty files that ``make`` wrote from the same extraction. The
bench holds 50 ohm from each pad to a source of its own at vdd, 600 fF on each pad, an ideal
100 uA into IB and PRBS7 at 2 Gb/s on A. Energy counts every source, the termination and the IB
source included.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - Limit
   * - single-ended swing, least over the pattern at the bit centres
     - 198.4 mV
     - 183.0 mV
     - 150 to 300 mV
   * - tail current, mean from the termination
     - 3.97 mA
     - 3.70 mA
     -
   * - energy per bit at 2 Gb/s
     - 2.56 pJ
     - 2.14 pJ
     - 3.0 pJ
   * - delay from A to the pads, mean of every edge, bench load
     - 224 ps
     - 324 ps
     -
   * - pad capacitance with the driver off, PADP / PADN, at 1 GHz
     - 169 / 171 fF
     - 166 / 170 fF
     -
   * - A to PADP, rise / fall (Liberty, 0.1 ns slew, 0.6 pF)
     - 242 / 278 ps
     - 350 / 395 ps
     -
   * - A to PADN, rise / fall (same entry)
     - 239 / 255 ps
     - 344 / 356 ps
     -
   * - EN to a pad, rise / fall (same entry)
     - 293 / 2198 ps
     - 469 / 2588 ps
     -
   * - input capacitance, A / EN
     - 14.4 / 15.4 fF
     - 14.0 / 15.1 fF
     -
   * - static power, the reference current included
     - 120 uW
     - 108 uW
     -

The tail comes out 1% under 4 mA at tt and 7.5% under at ss, where M3 sits at 0.37 V against
Mref's 0.6 V. The swing follows it: 3.97 mA into 50 ohm is 198.6 mV against the 198.4 mV measured,
and the energy is close to 1.2 V times the tail and the reference over the bit rate (2.44 pJ at
tt), the rest being the pre-driver's 0.12 pJ. The tests of the measurement make both comparisons
on the schematic at tt.

EN rising is slow (2.2 ns at tt) because the 100 uA reference alone charges M3's gate once Moff
lets go. The characteriser's runs show the pad dipping for a moment and recovering before it
falls as the tail current builds up. EN is a static lane enable, and a lane must not send data in the
first few nanoseconds after it.

The cell draws its reference current whether it is enabled or not, so the Liberty leakage is
the same in every state. The load on a pad is charged by the far end's termination and not by the
cell's supplies, so the Liberty internal energy, which is the supply energy less C vdd squared for
each rising output, is negative for most entries. A tool that adds C vdd squared back for each
output edge then gets the cell's own supply energy.

The extracted cell has 103 devices and 981 parasitic elements, and one tx bench run takes about
a minute a corner.

Not covered yet
---------------

The cascode's protection of the switch during a zap is the pad protection work's zap bench
(pending row ``project:zap_pad_path_ds``). The pad capacitance with the protection cell belongs
to the TX lane tile (pending row ``iris:spec:pad_cap``). The tail reference is an ideal 100 uA
in every fixture and bench until the bias tile exists.
