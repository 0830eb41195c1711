The receiver
============

iris_rx turns a current-mode pair back into a CMOS signal. The far end's TX lane pulls one pad
200 mV below VDD against the termination while the other sits at VDD, so the receiver sees a
common mode near vdd - 0.1 V and a differential swing of 400 mV peak to peak. Y follows PADP.

.. code-block:: text

   Y = PADP     (PADN is PADP's complement)

With both inputs equal, as a released or unpowered TX pair gives, Y is not defined and the model
gives x.

Circuit
-------

The input common mode is close to VDD, so the input pair is NMOS (M1, M2, 8/0.13 um each). The
plan noted that an NMOS pair with a plain PMOS-mirror load runs close to triode at ss (1.08 V) and
gains only about 2 there, because the mirror's diode takes most of the headroom. So we use two
gain stages before the inverters. The first has rppd loads (R1, R2, 1 x 10 um, about 2.6 kohm):
with 100 uA in each side its outputs sit at 0.95 V at tt and 0.82 V at ss, a common mode that
leaves the second pair room, and it gains 2.5 at tt and 2.3 at ss (differential). The second
stage, another NMOS pair (M3, M4) into a PMOS mirror (M5, M6), turns the difference into one
output, for a gain of 17 at tt and 14 at ss from the pads to o2, and two inverters square it up
to Y. The mirror leaves o2 at 0.61 V at tt and 0.50 V at ss with the pair balanced, close to the
inverter's threshold, so Y crosses at an input of +0.2 mV at tt and +3.9 mV at ss. These gains
and offsets come from a DC sweep of the schematic at the common mode, made while sizing.

Both tails (Mt1, Mt2, 200 uA each) copy the reference current at IB through the diode-connected
Mref, at a ratio of 2. The reference comes from the bias tile, an ideal 100 uA in every fixture
and bench until that tile exists.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Device
     - Size
     - Reason
   * - M1, M2
     - 8/0.13 um, 2 fingers
     - gm for the first stage's gain at 100 uA a side, with a small gate on each pad.
   * - R1, R2
     - rppd 1 x 10 um
     - Gain of about 2.4 while leaving the second pair's tail node near 0.3 V at ss.
   * - M3 to M6
     - 8/0.13 um, 2 fingers
     - Second stage into a mirror, for gain and a single-ended output.
   * - Mref, Mt1, Mt2
     - 2/0.5 um, 4/0.5 um
     - Tails of 200 uA from the 100 uA reference.
   * - M7 to M10
     - 2/1 um, then 4/2 um
     - Inverters to CMOS levels.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - PADP, PADN
     - input
     - The pair, on gates only. Metal4 at the bottom edge.
   * - IB
     - input
     - Reference current, 100 uA into the cell. Metal4 at the top edge.
   * - Y
     - output
     - CMOS output. Metal4 at the top edge.
   * - VDD, VSS
     - supply
     - 1.2 V supply, on Metal5.

Layout
------

The cell is 37.5 x 22 um. One NMOS row holds the mirror, both pairs and the inverters' NMOS, with
ptap1 strips under the devices whose sources are on VSS. Each pair's sources share a Metal1 bus
of their own that rises to its track from the bus's end. A mirrored PMOS row above holds the
mirror load and the inverters' PMOS, and a channel of Metal3 tracks between the rows wires them.
The two rppd loads stand upright at the right, from the channel up to the VDD rail.

Results
-------

The bench ``rx`` drives the extracted receiver from an ideal differential source with 600 fF on
each input, PRBS7 at 2 Gb/s at a common mode of vdd - 0.1 V, over the amplitude list 100, 70,
50, 35, 25 and 18 mV peak differential (each leg moves by half), from the top down. sens_mv is
the last amplitude before the first one with a bit error, with Y read at each input bit centre
plus the receiver's measured delay, and a receiver that misses at 100 mV fails the run. The same
pattern runs on a second copy of the cell behind 200 ohm in each input, and once at 200 mV for
the delay and the current. The bench figures come from ``signoff sim signoff/iris.toml rx`` on
the extracted cell at commit f754ee1, the Liberty figures from the libraries that ``make`` wrote
at that commit.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - Limit
   * - sensitivity, sens_mv
     - 18 mV
     - 35 mV
     - 50 mV
   * - sensitivity behind 200 ohm, sens_200_mv
     - 25 mV
     - 50 mV
     -
   * - delay at 200 mV, rise / fall (Y unloaded)
     - 251 / 320 ps
     - 339 / 399 ps
     -
   * - supply current, without the 100 uA reference
     - 387 uA
     - 334 uA
     -
   * - PADP to Y, rise / fall (Liberty, 0.1 ns slew, 20 fF)
     - 282 / 355 ps
     - 381 / 449 ps
     -
   * - input capacitance, PADP / PADN
     - 25.4 / 27.1 fF
     - 24.5 / 26.2 fF
     -

18 mV is the bottom of the list, so at tt the receiver is better than the list can show. At ss
the schematic also resolves 18 mV, and the extracted cell 35 mV, so the wiring and the junctions
that the extraction adds cost one step of the list there. A DC sweep of the differential input
on the extracted cell gives an offset of +0.4 mV at tt and +4.0 mV at ss and a gain to o2 of
17 and 15, so the ss figure is set by speed and not by offset. The tests of the measurement make
that comparison on the schematic at ss. The two inputs differ by 7% in capacitance. PADN's Metal3
track is 3.6 um longer than PADP's, and we have not checked that this is the whole difference.

The Liberty tables time Y over core loads of 5 to 80 fF, and the complementary pair moves
together in every table, so the arcs from PADP and from PADN are one simulation and carry the
same numbers. The cell's static power is the two tails, the reference and the first stage's
loads, 0.55 mW at tt.
