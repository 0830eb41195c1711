Clamp finger
============

``iris_clamp_finger`` is the discharge device of the lv power-rail clamp. It is a stack of three
sg13_lv_nmos in series from D (iovdd) to S (iovss). The clamp tile places many fingers side by
side and drives their gates from the detection circuit. In normal operation the bottom gate is
at 0 V and the upper gates sit near a third and two thirds of the rail. The off stack then
divides the 3.3 V rail into three nearly equal parts, so no device sees more than about 1.1 V.
During an ESD event the gates are pulled up and the three channels carry the current.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - D
     - inout
     - top drain, to iovdd
   * - S
     - inout
     - bottom source, to iovss
   * - G1
     - input
     - gate of the bottom device
   * - G2
     - input
     - gate of the middle device
   * - G3
     - input
     - gate of the top device

All ports are on Metal2. G1 to G3 are vertical lines on the left that end at the bottom edge,
S is a plate along the bottom edge and D a plate along the top edge.

Construction
------------

Each level is one ``iso_nmos`` of our PCell library ``IRIS``: the kit's nmos PCell with
20 fingers of 5 um (100 um per level, L = 0.13 um) in an isolated PWell. ptap1 strips on three
sides of the device tie the PWell to the device's own source, so that every terminal pair,
bulk included, sees the same third of the rail. The sources run down to a Metal1 bus over the
bottom ptap1 strip, the drains go up on Metal2 straps to a drain bus, and the gate fingers are
joined by a poly bar above the device.

The isolated PWell is closed by an NWell ring of 1.05 um with ntap1 along it, over nBuLay. The
three levels are stacked so that neighbouring rings share their strip, and the nBuLay under
the finger is one piece. The rings are tied to D, the highest potential, so the well junctions
stay reverse biased in every state. Note that the isolation junction then sees up to 3.3 V
(PWell of the bottom level against the ring). It is not a terminal pair of a thin-oxide device,
and the kit's isolbox PCell states a breakdown voltage of 10.8 V for it.

We draw the ring from NWell, nBuLay and ntap1 strips rather than from the kit's isolbox PCell,
because the tap policy ties every NWell with ntap1, so that LVS sees each tie.

Between levels a Metal2 plate joins one level's drain bus to the next level's source bus, so
the only crossing of a ring is on Metal2. A ptap1 guard ring around the whole finger is tied
to S, which also ties the substrate. The finger measures 18.18 x 29.09 um (528.86 um2).

Fingers abut on their boundary. The table gives how far each layer stays inside each side,
measured on the GDS that ``make gds`` writes.

.. list-table::
   :header-rows: 1

   * - Layer
     - Left and right
     - Bottom and top
   * - Activ, Metal1
     - 0.30 um
     - 0.30 um
   * - pSD
     - 0.27 um
     - 0.27 um
   * - NWell, nBuLay
     - 1.33 um
     - 1.33 um
   * - Metal2
     - 1.14 um (left), 3.84 um (right)
     - 0.15 um

Side by side, two fingers keep 0.60 um between their guard rings. Metal2 is the exception at the
bottom and top edges, where S, D and the gate lines G1 to G3 end 0.15 um from the boundary, so two
stacked fingers have 0.30 um between their Metal2. That is over the 0.24 um that the layout rules
ask between wide Metal2 lines (Mn.e, SG13G2 Layout Rules section 5.17). No array of fingers has been
through DRC on its own. The clamp tile places 16 of them in rows of four, side by side and with the
rows 0.9 to 2.9 um apart, and its sign-off run is clean in the kit's DRC.

Sizing
------

The width per level was chosen on the ``finger_on`` bench. It drives all three gates to the
rail and forces 1.33 A, the peak of a 2 kV HBM zap, through the fingers of a clamp tile. The
tile holds 16 fingers: four columns of 18.18 um fit across 80 um, and four rows of 29.09 um
leave 46.5 um of the height for the detection circuit. The bench gives each finger its share
(83 mA) and reports the rail voltage, which must stay under 5.0 V. The kit has no snapback
model, so only channel conduction counts and the figure is pessimistic.

At 100 um per level the stack is well inside the bound at ss, which leaves room for a detection
circuit that drives the gates less hard than the rail. The leakage of 16 such fingers (about
60 nA at tt and 510 nA at ss, 16 times the leak_na figures below) is far below the
specification's limits for the whole clamp, 1000 nA at tt and 20000 nA at ss (rows
clamp_leak_tt and clamp_leak_ss).

Results
-------

The figures below are from the whole ``signoff run signoff/iris.toml`` that ``.ci/run`` made on
a clean clone of commit 01ed259 (the run at commit bd6d03c gave the same figures), on the netlist that ``signoff extract`` writes with wire
resistance (``parasitics = "rc"``). ``finger_steady`` holds the rail at vddio with ideal gate
bias at 0, vddio/3 and 2 vddio/3. Its ``max_pair_v`` comes from the overstress measurement.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - vddio
     - Value
     - Limit
   * - max_pair_v
     - tt
     - 3.3 V
     - 1.101 V
     - 1.32 V
   * - max_pair_v
     - tt
     - 3.6 V
     - 1.201 V
     - 1.32 V
   * - max_pair_v
     - ss
     - 3.3 V
     - 1.100 V
     - 1.32 V
   * - max_pair_v
     - ss
     - 3.6 V
     - 1.200 V
     - 1.32 V
   * - leak_na
     - tt
     - 3.3 V
     - 3.9 nA
     - 1000 nA (the whole clamp's limit, stretch)
   * - leak_na
     - ss
     - 3.3 V
     - 31.9 nA
     - 20000 nA (the whole clamp's limit, stretch)
   * - rail_v at 1.33 A
     - tt
     -
     - 2.61 V
     - 5.0 V
   * - rail_v at 1.33 A
     - ss
     -
     - 3.11 V
     - 5.0 V

The worst pair is a drain-source pair. At ss and 3.6 V the measurement names ``xdut.x28 ds``
at 1.200 V, which shows how evenly the off stack divides the rail.
