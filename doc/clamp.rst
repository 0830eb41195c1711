The lv power-rail clamp
=======================

iris_clamp_lv protects the 3.3 V rail (iovdd to iovss) of the pad ring with
thin-oxide devices only. A stack of clamp fingers (three sg13_lv_nmos in
series, see the clamp finger document) carries the discharge current, and the
detection circuit iris_clamp_det drives the three gates of the stack. On a
steady rail the detection circuit holds the bottom gate at 0 V and the two
upper gates at thirds of the rail, so every device of the stack sees a third
of the rail and stays off. On a fast rise of the rail an RC timer turns three
PMOS drivers on, and they pull all three gates up for a few hundred
nanoseconds.

The circuit follows the 3xVDD-tolerant power-rail ESD clamp of the
high-voltage-tolerant power-rail ESD clamp paper (Ker, Wang, Tang, Su). Its
Figure 1 is not in our copy, so the detection circuit is rebuilt from the text
of the paper's section "3xVDD-tolerant power-rail ESD clamp circuit with only
1xVDD devices". The paper triggers a substrate-triggered SCR at its node f.
The kit has no SCR model, so our node f is the bottom gate of the NMOS stack,
and the paper's nodes d and c, which sit at 1.1 V and about 2.2 V on a steady
rail and follow the rail in an event, drive the middle and top gates.

Reconstruction
--------------

The paper gives the steady levels of nodes a (2.2 V), e (1.1 V), k (0.6 V)
and d (1.1 V), and names which devices turn on in an event. From that we take
the following connections. Quotes are from the section named above. Every
NMOS sits in an isolated PWell (nBuLay with an NWell ring) with its body
tied to its source, and every PMOS sits in an NWell tied to its own source,
so that the bulk pairs see no more than the channel pairs. The rings are not
tied to iovdd. A ring's junction to its PWell and to the substrate is a
capacitance of a few hundred femtofarads, and a ring on the rail would lift
the PWell inside with it in an event. So the ring of Mc1 is tied to b, the
rings of Mc2, M5 and Mr to a, and the ring of Mn1 to e, each at or above its
PWell.

.. list-table:: Devices of iris_clamp_det (terminals d, g, s, b; resistors 1, 2)
   :header-rows: 1
   :widths: 8 18 18 14 42

   * - Device
     - Kind and size
     - Terminals
     - Well
     - What the connection rests on
   * - R1
     - rhigh 0.5/37 um
     - iovdd, b
     - substrate
     - "the RC delay of resistor R1 and capacitor Mc1 in the ESD detection
       circuit keep node b at a relatively low voltage level". R1 from the
       rail to b is fixed by the project plan.
   * - Mc1
     - sg13_lv_nmos 39.6/5 um, 4 fingers, as a capacitor
     - a, b, a, a
     - isolated PWell at a, ring at b
     - Same sentence. The plan puts Mc1 from b to a so that it sees a third
       of the rail. Our choice: an NMOS with the gate on b, because b is above
       a both on a steady rail (1.1 V) and in an event. On a steady rail the
       channel is inverted (2.5 pF at 1.1 V), but in an event b is only 0.1 to
       0.4 V above a and Mc1 gives 0.4 to 2 pF (0.34 pF at 0 V).
   * - Mp1
     - sg13_lv_pmos 20/0.13 um, 4 fingers
     - v, b, iovdd, iovdd
     - NWell at iovdd
     - "M1 and Mp1 can be turned on and therefore the voltage levels at node c
       and node v rise rapidly", with b low. So Mp1 is a PMOS from the rail to
       v with its gate on b.
   * - M1
     - sg13_lv_pmos 20/0.13 um, 4 fingers
     - c, b, iovdd, iovdd
     - shares Mp1's NWell
     - Same sentence, so M1 is a PMOS from the rail to c, gate on b.
   * - Mp2
     - sg13_lv_pmos 20/0.13 um, 4 fingers
     - d, a, v, v
     - NWell at v
     - "node a and node e are initially floating ... so that M2 and Mp2 can be
       turned on, and the voltage levels at node r and node d also rise". Mp2
       is in the substrate driver chain Mp1, Mp2, Mp3, so it runs from v to d.
       Our choice: gate on a, because a gate on e would put 1.1 V more on Mp1
       on a steady rail.
   * - Mp3
     - sg13_lv_pmos 20/0.13 um, 4 fingers
     - f, e, d, d
     - NWell at d
     - "node d is biased at 1.1V. Therefore, Mp3 is turned off and there is no
       trigger current", with e at 1.1 V. So Mp3 runs from d to the trigger
       node f with its gate on e.
   * - Mp5
     - sg13_lv_pmos 0.5/2 um
     - e, k, d, d
     - shares Mp3's NWell
     - "The gate voltage (node k) of Mp5 will be biased at 0.6V ... so that
       Mp5 is turned on and the node d is biased at 1.1V", and "The RC delay
       of the turn-on resistance of Mp5 and the parasitic capacitance of Mn1
       keep the node e in a low voltage level". So Mp5 joins d to e, gate on
       k, and is weak (2 um long).
   * - M2
     - sg13_lv_pmos 4/0.13 um
     - r, a, c, c
     - NWell at c
     - "M2 and Mp2 can be turned on" with a near 0 V, and r rises with c. So
       M2 runs from c to r with its gate on a.
   * - Mp4
     - sg13_lv_pmos 0.5/0.5 um
     - a, r, c, c
     - shares M2's NWell
     - "the gate voltage (node r) of Mp4 is as high as its source voltage
       (node c), so that Mp4 is in off state to ensure that the voltage level
       at node a can be kept in a low voltage level". So Mp4 runs from c to
       a, gate on r. On a steady rail it is on and holds c at a. We keep it
       small, so that M2 turns it off before it drags a up with c.
   * - M5
     - sg13_lv_nmos 2/0.13 um, 2 fingers
     - u, d, e, e
     - isolated PWell at e, ring at a
     - "the gate voltage of M5 is higher than its source voltage so that M5 is
       turned on to keep the voltage level at node u in a low voltage level as
       that at node e". So M5 runs from u to e. Our choice: gate on d, which
       equals e on a steady rail (M5 off) and rises in an event.
   * - M6
     - sg13_lv_pmos 4/0.13 um
     - e, u, a, a
     - NWell at a
     - "the gate-to-drain voltage of M6 is nearly zero to keep the voltage
       level at node a around the voltage level at node e plus a threshold
       voltage of M6". With u near e, M6 is a PMOS from a to e whose gate (u)
       equals its drain (e), which clamps a one threshold above e.
   * - Md6
     - sg13_lv_pmos 0.5/5 um, diode-connected
     - iovss, iovss, k, k
     - NWell at k
     - "The gate voltage (node k) of Mp5 will be biased at 0.6V due to the
       body effect of Md6". We read Md6 as the last of a chain of six diodes
       from the rail to iovss whose taps give a, e and k (Md1 to Md5 below).
       With each body tied to its source there is no body effect, and k sits
       at a sixth of the rail (0.55 V at 3.3 V).
   * - Md1 to Md5
     - sg13_lv_pmos 0.5/5 um each, diode-connected
     - Md1 n1, n1, iovdd, iovdd; Md2 a, a, n1, n1; Md3 n3, n3, a, a; Md4 e,
       e, n3, n3; Md5 k, k, e, e
     - each an NWell at its source
     - Bias devices we add. The text gives a at 2.2 V and e at 1.1 V but not
       what sets them. Six equal diodes in series divide the rail into equal
       steps at any corner and temperature, which holds the upper gates of
       the stack at thirds of the rail.
   * - Mn1
     - sg13_lv_nmos 39.6/5 um, 4 fingers, as a capacitor
     - iovss, e, iovss, iovss
     - isolated PWell at iovss, ring at e
     - "the parasitic capacitance of Mn1 keep the node e in a low voltage
       level". Our choice: an NMOS capacitor from e to iovss, so that it
       draws no current on a steady rail.
   * - Mc2
     - sg13_lv_nmos 39.6/5 um, 4 fingers, as a capacitor
     - e, a, e, e
     - isolated PWell at e, ring at a
     - A device we add. Without a capacitance from a to e, the gate
       capacitance of the drivers lifts a and b with the rail, and the RC
       timer loses its hold (on the schematic with 16 fingers the least
       gate drive at the 2 V point fell from 0.95 V to 0.62 V).
   * - Mr
     - sg13_lv_nmos 0.8/5 um, 2 fingers
     - r, a, e, e
     - isolated PWell at e, ring at a
     - A device we add. The text says r follows c in an event but not what
       holds r on a steady rail. Mr pulls r to e (1.1 V) while a is high, so
       Mp4 is on and c sits at a. In an event a is low and Mr is weak.
   * - Mu
     - sg13_lv_pmos 0.5/1 um
     - u, e, a, a
     - shares M6's NWell
     - A device we add. On a steady rail u must sit at a, or M6 would join a
       to e. Mu pulls u to a while e is a third below it, and M5 overrides it
       in an event.
   * - R2
     - rhigh 0.5/37 um
     - f, iovss
     - substrate
     - A device we add. The paper's node f is the SCR's trigger node, which
       has its own path to VSS. Our f is a gate, so R2 holds it at 0 V on a
       steady rail.

The node names are the paper's (a, b, c, d, e, f, k, r, u, v) and ours for
the chain (n1, n3). The cell's ports are iovdd, iovss, c, d and f.

Steady rail
-----------

On a steady rail the chain sets a and e at two thirds and one third of the
rail and k at one sixth. b is at the rail, so M1 and Mp1 are off. Mr holds r
at e, Mp4 is on and c follows a. Mp5 is on and d follows e. Mu holds u at a,
so M6 and M5 are off. Mp3 has its gate and source at one third of the rail
and is off, and R2 holds f at 0 V. Each device of the stack then has its gate
at its own source potential and the rail divides by thirds across it.

Event
-----

On a 0 to 6 V rise in 10 ns, R1 and Mc1 hold b low, and Mc2 and Mn1 hold a
and e low. Mp1, Mp2 and Mp3 pull f up, M1 pulls c up, and Mp2 pulls d up, so
all three gates of the stack are driven. M2 lifts r with c and turns Mp4 off,
so a stays low. M5 pulls u to e, so M6 holds a within a threshold of e.

The tile
--------

iris_clamp_lv is one pad slot, 80 x 180 um, with the template's rails on
TopMetal1 and TopMetal2 across its whole width, so that it abuts the kit's
I/O cells in the ring. The vdd and vss rails pass through and connect to
nothing inside. Sixteen fingers sit in four rows of four under the 3.3 V
rails, and the detection circuit sits at the top, under the iovss and core
rails and away from iovdd.

.. list-table:: Floorplan (y in um from the pad edge)
   :header-rows: 1

   * - Rows
     - Content
     - Source bus to iovss
     - Drain bus to iovdd
   * - 8.0 to 37.1
     - fingers 1 to 4
     - straight up, under iovss
     - Metal5 strap up to the iovdd rail at 66 um
   * - 40.0 to 69.1
     - fingers 5 to 8
     - straight up, under iovss
     - straight up, under iovdd
   * - 70.0 to 99.1
     - fingers 9 to 12
     - Metal3 to the gaps between fingers, Metal5 to iovss at 56 and 126 um
     - straight up, under iovdd
   * - 100.0 to 129.1
     - fingers 13 to 16, mirrored
     - straight up, under iovss at 126 um
     - straight up, under iovdd
   * - 131.0 to 177.5
     - iris_clamp_det
     - straight up to the iovss rail
     - Metal5 strap down to the iovdd rail at 115 um

The two iovdd bands and the lower two iovss bands of TopMetal1 are split by
2 um gaps, so Metal5 bridges in every column join them, and the source
straps of the third row join the middle iovss band to the top one. Each rail
is then one piece of metal inside the tile, not joined only through the
substrate or the ring.

Each row has three Metal3 buses that join the fingers' gate lines (G1 to
node f, G2 to d, G3 to c), and three Metal4 trunks between the second and
third column join the buses of all rows to the detection circuit's outputs.
The tile labels c, d, f, the detection circuit's a, e and k, and both mid
nodes of every finger (xf1_mid1 and so on) in its top cell, so that the
benches can probe them on a patched layout too.

The detection circuit's layout is 72.0 x 46.5 um inside a ptap1 guard ring on
iovss. The three capacitors and Mr fill the left column and the top, R1 and
R2 run up the gap next to them, the PMOS drivers sit in the middle, and the
diode chain Md1 to Md6 forms a column at the right. PMOS of one source net
share a well (M1 with Mp1, M2 with Mp4, Mp3 with Mp5, M6 with Mu), and wells
of different nets keep 3.2 um apart, because the kit's ntap1 draws nBuLay
out to the well's edge (NBL.c). The cell uses Metal1 to Metal3 only, so the
tile can run its Metal4 and Metal5 over it. Its pins sit on the bottom edge,
where the tile's trunks and rail stacks land.

Results
-------

The figures below are from the sign-off run of commit 0776ddf on the
netlists that ``signoff extract`` writes (resistance and capacitance of the
wiring), at tt (25 C) and ss (125 C). The clean-clone CI runs of commits
91d76d9 and 5b5556e gave the same figures to the digits shown. The ramp, steady and power-up benches
are benches/clamp_ramp.sp, clamp_steady.sp and clamp_powerup.sp.

.. list-table:: iris_clamp_lv, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - largest terminal pair, rail at 3.3 V (clamp_overstress)
     - 1.105 V
     - 1.105 V
     - 1.32 V at most
   * - largest terminal pair, rail at 3.6 V (clamp_overstress_hi, stretch)
     - 1.207 V
     - 1.205 V
     - 1.32 V at most
   * - rail current, clamp off (clamp_leak_tt, clamp_leak_ss)
     - 343 nA
     - 747 nA
     - 1000 nA at tt, 20000 nA at ss
   * - least stack gate drive, rail from 2 V to the ramp's end (clamp_ramp_on)
     - 0.835 V
     - 0.813 V
     - 0.7 V at least
   * - gates above 0.7 V after the ramp (clamp_hold)
     - 300 ns or more
     - 300 ns or more
     - 100 ns at least
   * - rail voltage at 10 mA (clamp_trigger, stretch)
     - 1.55 V
     - 1.54 V
     - 4.6 V at most
   * - peak rail current, 10 us power-up (clamp_powerup)
     - 0.97 uA
     - 1.55 uA
     - 1.0 mA at most

Most nodes of the clamp are held only by subthreshold currents, so the steady
benches start ngspice's operating point at the thirds of the rail (a
.nodeset on every inner net). Without that start one extraction of the tile
converged only through ngspice's transient fallback, to an unsettled state.

The hold time is a lower bound, because the gates are still above 0.7 V when
the bench ends at 310 ns. The trigger figure includes the charging current
of the tile's capacitance, since the bench reads the rail current. The
detection circuit alone leaks 281 nA at tt and 225 nA at ss, and the sixteen
fingers the rest.

The least gate drive was checked once against a second simulation. The same
bench on the hand-written schematics (``signoff sim signoff/iris.toml ramp
--schematic --corner tt``) gives 0.844 V, against 0.835 V on the extracted
tile.

Magic's extraction carries no junction of a well (the finger's netlist holds
only wiring capacitors), so the ring and NWell junctions that the design
review found decisive are not in the figures above.
``python3 -m iris.measure.wells`` runs the same ramp on the extracted netlist
with the kit's isolbox and ddnwpsub diodes added for every well that the
generators draw (listed by ``iris.cells.clamp_lv.wells()``, 64 wells from the
drawn outlines), and the row clamp_ramp_wells holds it to 0.7 V too. It gives
0.937 V at tt and 0.882 V at ss in the sign-off run of commit 0776ddf, more
than without the wells, because the rings of the detection circuit hold its
nodes to the substrate rather than to the rail.

Beside the paper
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Paper
     - Ours, tt
     - Ours, ss
   * - node a on a steady 3.3 V rail
     - 2.2 V
     - 2.200 V
     - 2.205 V
   * - node e
     - 1.1 V
     - 1.101 V
     - 1.105 V
   * - node k
     - 0.6 V
     - 0.550 V
     - 0.553 V
   * - trigger with the detection circuit
     - 4.6 V (TLP)
     - 1.55 V
     - 1.54 V
   * - trigger without it
     - 12.7 V (TLP)
     - none up to 6 V
     - none up to 6 V

Node k sits lower than the paper's because our chain has no body effect,
each device's body being tied to its source, so k is a sixth of the rail.
The trigger figures are not alike. The paper's are TLP measurements of an
SCR, whose trigger without the detection circuit is junction breakdown. Ours
is the rail voltage of an ideal 10 ns ramp at which the channels of the
stack carry 10 mA, and the kit's models have no breakdown. With the gates
held as on a steady rail (f at 0, d and c at a third and two thirds of the
rail; the study deck benches/stack_nodet.sp, run by hand on the schematic),
the rail current peaks at 0.41 mA of charging current and settles at 0.5 uA
at tt and 0.9 uA at ss, so the stack never reaches 10 mA below 6 V.

The kit's clamp
---------------

The kit's own power clamp, sg13g2_IOPadIOVdd, is an RC-triggered
sg13_hv_nmos with an inverter. ``make kit-clamp`` runs it from the kit's
SPICE on the same steady, ramp and power-up stimuli (figures of the run at
commit 6ce67c3).

.. list-table::
   :header-rows: 1

   * - Figure
     - iris_clamp_lv, tt / ss
     - sg13g2_IOPadIOVdd, tt / ss
   * - rail current on a steady 3.3 V rail
     - 343 nA / 747 nA
     - 0.08 nA / 8.2 nA
   * - least gate drive in the ramp window
     - 0.835 V / 0.813 V
     - 1.94 V / 1.93 V
   * - gates above 0.7 V after the ramp
     - 300 ns or more
     - 300 ns or more
   * - rail voltage at 10 mA
     - 1.55 V / 1.54 V
     - 1.39 V / 1.41 V
   * - peak current, 10 us power-up
     - 0.97 uA / 1.55 uA
     - 2.05 uA / 2.41 uA
   * - area
     - 14400 um2, the whole slot (16 fingers 8462 um2, detection circuit 3348 um2)
     - 5903 um2 of clamp, resistor and inverter inside its 14400 um2 pad cell

Ours leaks far more, because the detection circuit draws 281 nA at tt to
hold its nodes at thirds of the rail, and thin-oxide devices leak more than
thick-oxide ones. Its gate drive
is lower, since each gate of a stack may only be driven to a third of the
rail above its own source. The kit's netlist needs two changes to run in
ngspice, both in its decks: the body of its rppd resistors (``sub!``) is made
global and held at iovss, and the transit time of the antenna diode model on
its gate is set to 0, because the transient otherwise stalls at femtosecond
steps.

Voltage rating
--------------

We hold every terminal pair of every sg13_lv device (gate-source,
gate-drain, gate-bulk, drain-source, drain-bulk and source-bulk, as absolute
values) to 1.32 V at every corner. This is the top of the supply range over
which the kit characterises its 1.2 V logic, not a breakdown or an absolute
maximum. The SG13G2 Process Specification (Rev. 1.2, section 1) says the
process has "a thin gate oxide for the 1.2 V digital logic", and the kit's
standard cell library characterises that logic at 1.08 V (library group
sg13g2_stdcell_slow_1p08V_125C), 1.2 V (sg13g2_stdcell_typ_1p20V_25C) and
1.32 V (sg13g2_stdcell_fast_1p32V_m40C), read from the ``nom_voltage`` and
``operating_conditions`` of each group. The library's second set of corners
(1.35, 1.5 and 1.65 V) is not used, because its top corner equals the gate
limit below and is above the limits in the model cards.

The kit states these maxima for the thin-oxide devices, all above our rating:

.. list-table::
   :header-rows: 1

   * - Pair
     - Process Specification, sections 2.1 to 2.3
     - SG13G2_dev ngspice models (lv MOS header and model cards)
     - What we take
   * - gate-source
     - "VGS ≤ 1,65 V @ 125°C"
     - ``VGS_MAX = 1.6``
     - 1.32 V
   * - gate-drain, gate-bulk
     - silent
     - ``VGD_MAX``, ``VGB_MAX = 1.6``
     - 1.32 V, as gate-source, because the same oxide carries them
   * - drain-source
     - only the breakdown BVDSS (below)
     - "Maximum drain-source voltage: 1.5", ``VDS_MAX = 1.6``
     - 1.32 V
   * - drain-bulk, source-bulk
     - junction breakdown 12 V (BVNPW, BVPNW, Attachment A, condition A.f3)
     - ``VDB_MAX``, ``VSB_MAX = 1.6``
     - 1.32 V, as drain-source

The thin-oxide drain breakdown is BVDSSN013 2.0 V minimum for NMOS,
BVDSSP013 -2.2 V for PMOS and BVDSSNI013 2.0 V for the isolated NMOS
(sections 2.1 to 2.3, measured at VGS = VBS = 0 V and 10 nA/um). The rating
leaves 0.68 V to the lowest of them. The gate oxide is 2.45 nm (TGOXNW) and
2.65 nm (TGOXPW) thick (section 2.16).

The kit's I/O library characterises iovdd at 3.0, 3.3 and 3.6 V (library
groups sg13g2_io_slow_1p08V_3p0V_125C, sg13g2_io_typ_1p2V_3p3V_25C and
sg13g2_io_fast_1p32V_3p6V_m40C). At 3.6 V each of three stacked devices
carries 1.2 V when the rail divides evenly, which leaves 0.12 V for an uneven
division. The stretch row clamp_overstress_hi checks that case.

No document gives a breakdown for the isolated PWell to nBuLay junction or
for NWell and nBuLay to the substrate. The kit's isolbox diode model sets
``bv = 9.7`` for the isolated PWell to NWell junction and ``bv = 13.54`` for
the NWell edge to the substrate. These are model parameters, not ratings, but
they are well above the 3.6 V that those junctions see in the tile.

Rail events
-----------

The steady rating holds the clamp on a rail at 3.3 and 3.6 V. Around a rail event we hold the
devices to the process specification itself, because no other limit applies there. The SG13G2
Process Specification gives the thin-oxide devices "VGS ≤ 1,65 V @ 125°C" (sections 2.1 to 2.3)
with no duration, and a drain-source breakdown of 2.0 V minimum (BVDSSN013 and BVDSSNI013,
measured under condition A.f1 of Attachment A). It states no transient or pulsed rating (the
words pulse and transient do not occur in its text). So in every event case no gate pair (gs,
gd, gb) of a thin-oxide device may exceed 1.65 V, and no other pair (ds, db, sb) may reach 2.0
V. The rows are clamp_event_gate and clamp_event_ds. The time that a case spends above our
steady rating of 1.32 V is reported beside them.

While the clamp conducts, the stack's gates follow the rail on purpose, so a case with a
conduction window treats the gate pairs of the stack and of the drivers that pull its gates up
(M1, Mp1, Mp2 and Mp3) apart. Inside the window their gate pairs are reported, beside the kit's
clamp on the same stimulus, and not bounded. Every other pair of those devices, and every pair of
every other device, is held to the ratings at every instant, inside the window too. The window
is fixed by the stimulus and never by what the clamp does.

.. list-table:: Event cases (iovss at 0 V)
   :header-rows: 1
   :widths: 14 46 40

   * - Case
     - Stimulus on iovdd
     - Conduction window
   * - recovery
     - vddio, to 6 V in 10 ns at 10 ns, 100 ns at 6 V, back to vddio in 10 ns, read to 30 us
     - from 10 ns to 2 us after the plateau (2.12 us)
   * - hbm
     - unpowered (every node at 0 V), 100 pF charged to 2 kV discharged through 1.5 kohm, vdd
       floating, read to 2 us after the stack lets go (4 us if it never does)
     - from the zap until the stack's least gate drive falls below 0.7 V for the last time, at
       most 2 us
   * - hbm_ls
     - the same with the tester's 7.5 uH in series (reported, not bounded)
     - as hbm
   * - cold
     - 0 to 3.6 V in 10 us at -40 C with the corner's process, read to 50 us
     - none
   * - glitch
     - vddio, +0.6 V for 20 ns with 1 ns edges, read to 2 us
     - none
   * - powerdown
     - vddio to 0 in 100 ns, read to 5 us
     - none
   * - step
     - vddio to 3.6 V with a 1 ns edge, 5 us there, back with a 1 ns edge, read to 10 us
     - none
   * - powerup
     - 0 to vddio in 100 ns, 700 ns and 1 us, read to 5 us (reported, not bounded)
     - none

Power-up stays rated at the 10 us ramp of the row clamp_powerup. The HBM network's 150 ns time
constant leaves less than 1.32 V of its charge on the rail only after about 1.1 us, so the stack
must conduct that long, and a timer that holds it that long may also fire on a fast power-up.
So the fast power-ups are reported, not bounded: the bench runs them from the fastest down and
stops at the first whose peak rail current is 1 mA or less (``powerup_fastest_ns``). A ramp that
fires the clamp prints the pairs after the stack lets go, which the recovery case bounds.

The events bench is one command, ``python3 -m iris.measure.events``, that signoff runs once a
corner on the extracted tile (``make events`` runs it outside the sign-off). It writes each case's
deck from ``benches/clamp_event_*.sp`` under the corner's header, with the steady bench's Newton
start for the powered cases, a ``.save`` of every device terminal, and ``.temp -40`` for the cold
case. Each run is bounded by 1000 accepted time points (``stop after``), and a run that stops
short of its end is void. The largest time step is set per case (20 ns to 0.5 us), so the tails
are cheap and the edges fine. The transient overstress measurement (see the overstress document)
reads every pair of all 1003 extracted devices, and the peak lines name each device by its
schematic name, matched on its nets. The HBM decks integrate with Gear's method, because the
trapezoidal rule stopped at ss in the tail with a timestep too small.

Results on today's tile
~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the whole sign-off run of commit 8c80d70 on the extracted tile (the
events bench, at tt 25 C and ss 125 C). Both rows fail, as expected until the circuit changes.
"Judged" means every pair the rows bound: gate pairs outside the window and of the
non-conducting devices inside it, other pairs everywhere. Devices are named as in the
schematic.

.. list-table:: Judged pairs, tt / ss (limits 1.65 V gate, 2.0 V other)
   :header-rows: 1
   :widths: 12 30 30 28

   * - Case
     - Largest gate pair
     - Largest other pair
     - Time above 1.32 V outside the window
   * - recovery
     - 4.10 / 4.23 V, Mp5 gate-bulk on the 6 V plateau
     - 3.62 / 3.82 V, Mr source-bulk at the 6 V edge
     - 19.8 / 3.3 us, last at 21.95 / 5.41 us
   * - hbm
     - 6.87 / 8.21 V, M2 gate-source in the first 50 ps
     - 7.75 / 8.82 V, Mr drain-source in the first 30 ps
     - 1.78 / 1.75 us, still above at the end
   * - cold
     - 1.29 / 1.31 V, Mn1 gate-bulk
     - 1.30 / 1.37 V, Mp2 drain-bulk
     - none / 32.7 us, last at 42.5 us
   * - glitch
     - 1.47 / 1.46 V, Mp4 gate-bulk at the edge
     - 1.65 / 1.77 V, Mr
     - 25 / 21 ns
   * - powerdown
     - 1.64 / 1.59 V, Mp1 gate-source at the end of the fall
     - 1.12 / 1.12 V, Mp2
     - 60 / 89 ns
   * - step
     - 1.39 / 1.39 V, M1 gate-source on the down step
     - 1.30 / 1.30 V, M2
     - 4 / 5 ns

.. list-table:: Conduction windows, tt / ss
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - recovery
     - hbm
   * - largest gate pair of the stack and its drivers in the window (reported)
     - 5.42 / 5.53 V, bottom stack device gate-source
     - 7.65 / 9.18 V, Mp1 gate-bulk
   * - largest gate pair after the window
     - 1.83 / 1.93 V, bottom stack device at the window's end
     - 2.30 / 2.00 V, Mn1 gate-bulk
   * - largest other pair after the window
     - 1.81 / 1.91 V, bottom stack device drain-bulk
     - 2.11 / 1.87 V, Mp3 drain-source
   * - peak rail current
     - 3.24 / 2.61 A
     -
   * - stack lets go (least gate drive under 0.7 V)
     -
     - 403 / 425 ns, with 89.7 / 76.8 mA still flowing
   * - rail at 10, 50 and 100 ns
     -
     - 2.79, 2.33, 1.74 V / 3.26, 2.70, 1.94 V
   * - rail peak, and at the end of the reading (2 us after the release)
     -
     - 11.0 V, 3.99 V / 12.4 V, 3.22 V

In the HBM case the stack holds the rail under 3.3 V from 10 ns on, but it lets go after about
400 ns while the network still carries 90 mA, and the rest of the charge lifts the rail to 4.0 V
(3.2 V at ss) with the clamp off. That tail is what review row E1 foresaw. As a check of the
release figures, the network alone gives 1.333 A x exp(-402.7 ns / 150 ns) = 91.0 mA at the
release, 90.4 mA with the 0.9 V rail taken off, against 89.7 mA from the run.

The stated network has no series inductance, so its 1.33 A arrives at once and the rail jumps to
11 V (12.4 V at ss) within 50 ps, before the detection circuit can act. The first 50 ps set
both rows. A tester's network has a series inductance (7.5 uH in the usual model, 2 to 10 ns of
rise), and the bench reports that network too as the unrated case hbm_ls (benches/
clamp_event_hbm_ls.sp, run on commit 284ef1d): the rail peaks at 3.69 / 3.24 V, the judged gate
pair is 2.20 / 2.41 V (M2, M5) and the other pair 2.41 / 2.51 V (Mr), and the stack lets go at
400 / 422 ns with 88.8 / 76.3 mA flowing. The rows keep the stated network.

.. list-table:: Power-ups faster than the rated 10 us, tt / ss
   :header-rows: 1
   :widths: 16 28 28 28

   * - Ramp
     - Peak rail current
     - Largest gate and other pair
     - After the stack lets go
   * - 100 ns
     - 1577 / 1265 mA (fires)
     - 3.01 / 3.07 V, 2.00 / 2.10 V
     - lets go at 699 / 753 ns, then 2.20 / 2.23 V gate and 2.00 / 2.08 V other
   * - 700 ns
     - 0.060 / 500 mA (fires at ss)
     - 1.37 / 1.96 V, 1.36 / 1.87 V
     - ss: lets go at 977 ns, then 1.96 V gate and 1.87 V other
   * - 1 us
     - not run / 0.041 mA
     - ss: 1.34 V (Mn1), 1.35 V (Mp3)
     -

So the fastest of the three that keeps the clamp at 1 mA or less is 700 ns at tt and 1 us at
ss. The glitch does not fire the clamp: the stack's least gate drive reaches 0.28 / 0.37 V, and
the peak rail current of 0.60 / 3.0 mA is the charge of the rail's edge at tt and subthreshold
current of the stack at 125 C.

The measurement was compared once with the steady bench on real data. Over the first 0.1 ns of
the recovery case at tt in the same sign-off run (the operating point on a 3.3 V rail), the
transient reading gives 1.1046 V on Mp2 drain-bulk as the largest pair, against the 1.105 V of
clamp_overstress.

The kit's clamp on the same stimuli
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make kit-clamp`` runs sg13g2_IOPadIOVdd on the recovery and HBM stimuli too
(benches/kit_clamp_recovery.sp and kit_clamp_hbm.sp, run at commit 71b6da1). Its devices are thick-oxide, so the figures are not held to our rows.

.. list-table:: tt / ss
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - iris_clamp_lv
     - sg13g2_IOPadIOVdd
   * - recovery: largest gate-source of the clamp in the window
     - 5.42 / 5.53 V (stack)
     - 0.61 / 0.65 V (its clamp barely conducts, 37 / 28 mA)
   * - recovery: largest gate-source of the trigger devices
     - 5.42 / 5.53 V (stack and drivers together)
     - 3.82 / 3.81 V (inverter NMOS), 2.44 V (inverter PMOS)
   * - HBM: rail at 10, 50 and 100 ns
     - 2.79, 2.33, 1.74 V / 3.26, 2.70, 1.94 V
     - 7.54, 6.77, 6.36 V / 8.50, 7.73, 6.83 V
   * - HBM: clamp lets go
     - 403 / 425 ns
     - 486 / 533 ns
   * - HBM: rail 2 us after the release
     - 3.99 / 3.22 V
     - 6.39 / 6.11 V
   * - HBM: largest clamp gate-source until the release
     - 7.65 / 9.18 V (any stack or driver gate pair)
     - 6.25 / 6.86 V

On a powered rail the kit's RC node starts at the rail, so its inverter keeps the clamp gate low
and the 6 V plateau passes with only 37 mA through the clamp. On the HBM network the kit's clamp
holds the rail near 7 V and, like ours, lets go after about half a microsecond with charge left
on the network.

Time
~~~~

The events bench ran 1056 time points at tt and 1172 at ss in the sign-off run of commit
8c80d70, 153 s and 166 s of CPU. Each case prints its device count, points and seconds, and
``.ci/run`` shows those lines after the sign-off. The HBM case
with the inductive network adds about 100 points and 20 s a corner. The whole spec stage took
586 s against 630 s before the bench was added (commit ef69d72), both on an 8-core machine
shared with other runs, so the difference is within the noise of the machine.
