Design review
=============

The reviews changed the design in these ways. The termination is bounded at each corner on its
own, because no rsil size meets one window at both tt and ss. The bias bus stops inside the end
spacers, and a 3 um keep-out runs along a macro's outer sides, so nothing of ours meets the kit's
lower-metal rails. The tail reference is a beta multiplier with a start-up circuit. Every pad has
its own protection cell, now a thick-oxide sg13_hv_nmos clamp driven by a trigger fed from the pad,
and the TX switch sits under a thick-oxide cascode whose gate is fed from iovdd through about 1 us.
Link, logic and arc checks are made on the lane tiles and on iris_lanes4, so no bench simulates the
fingers of a clamp tile. Mc1 is a MOS capacitor, because a MIM plate cannot lie under the TopMetal1
rails, and the TX pads are modelled two-state, with a released pair read as both high. In the
clamp's detection circuit the isolation rings of the NMOS sit on the circuit's own nodes rather
than on iovdd, so that their junctions hold those nodes low in an event, and the ramp is checked
once more with the well junctions that the extraction leaves out. The clamp's rail events are
judged on the extracted tile against the process specification's own limits, with a conduction
window fixed by each stimulus, and power-ups faster than 10 us are reported, not bounded.

The tables give each failing case in our own words, as the document "Design review of the iris-pad
plan" records it, with its severity, the fix and the test or run that covers it. A cover that does
not exist yet is named by its row on ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 ohm rsil leg at tt reads 73 to 76 ohm at ss (3100 ppm/K, worst-case sheet, 125 C).
       That is a ratio of 1.48, and one 42.5 to 57.5 ohm window allows only 1.35, so no size
       passes both corners.
     - serious
     - rsil stays, as the requirements name it. The leg is bounded per corner (42.5 to 57.5 ohm
       at tt, 55 to 80 ohm at ss) and the link is judged at ss with that termination.
     - spec rows term_r_tt and term_r_ss on the term bench of iris_term (see
       the termination document). link_rate is not built yet: pending row
       ``iris:spec:link_rate``.
   * - R2
     - A Metal4 bias bus with pins on both sides of every tile meets the kit's Metal3 to Metal5
       ring rails at the macro's outer side. A track at y = 150 um joins vdd, and one under
       iovdd puts 3.3 V on thin-oxide mirror gates. The kit's Activ and NWell guard bands reach
       its cell sides too.
     - serious
     - The bias bus stops inside the end spacers, which have no bias pins on their outer side,
       and a 3 um keep-out on Metal1 to Metal5, Activ and NWell runs along a macro's outer sides.
       The template records the keep-out and the kit's lower-metal rail ranges.
     - an array of the macro between kit I/O cells, signed off for DRC and LVS. Not built yet:
       pending row ``cell:kit_abutment_array``.
   * - R3
     - A tail reference made by a resistor from vdd into a diode-connected NMOS falls by 27 to
       38% from tt to ss (1.08 V, rppd +10%, 125 C). The swing then drops to 124 to 146 mV,
       under the 150 mV minimum.
     - moderate
     - The bias tile is a beta multiplier on rppd with a start-up circuit. The tail is bounded
       at every corner and start-up is checked at two vdd ramp rates.
     - spec rows bias_tail, bias_startup and tx_swing, fault bias_no_startup. Not built yet:
       pending rows ``iris:spec:bias_tail``, ``iris:spec:bias_startup``,
       ``iris:spec:tx_swing``, ``fault:bias_no_startup``.
   * - R4
     - At 400 Mb/s the TX lane costs about 12 pJ per bit (4 mA from 1.2 V whatever the data)
       against about 4.2 pJ for sg13g2_buf_16 into 11.6 pF with PRBS7, so an energy ratio of
       1.0 or less cannot be met at that rate.
     - moderate
     - Both are reported at 400 Mb/s, 1 Gb/s and 2 Gb/s with PRBS7, and the break-even rate is
       bounded instead (stretch row, 1.5 Gb/s or less).
     - stretch row link_breakeven and the energy table of the datasheet. Not built yet:
       pending row ``stretch:link_breakeven``.
   * - R5
     - A 2 kV HBM zap into a lane pad has no path. The TX pad reaches only the drain of a
       thin-oxide switch (BVDSS 2.0 to 2.7 V), the RX pad only the receiver's gates and 50 ohm
       to vdd.
     - serious
     - A new central cell, iris_pad_esd, on every pad: a diode from vss and a gate-coupled
       thin-oxide local clamp that works unpowered. Its capacitance counts against the pad
       capacitance limit. The clamp itself was changed later (P1, P3).
     - spec rows pad_zap, pad_zap_2kv (stretch) and pad_cap. Not built yet: pending rows
       ``iris:spec:pad_zap``, ``stretch:pad_zap_2kv``, ``iris:spec:pad_cap``,
       ``cell:iris_pad_esd``.
   * - R6
     - A link bench on the extracted four-lane macro carries both clamp tiles, over a thousand
       fingers. A 127-bit transient at 2 Gb/s then takes 19 to 37 minutes a corner, past the
       command's 30-minute run limit and the specification's 60-minute limit on CI.
     - serious
     - Link rows are held by the lane tiles (one TX lane, the line, one RX lane, no clamp) over
       a fixed list of rates. Wide devices are drawn as multi-finger devices.
     - spec row link_rate on iris_lane_rx, and the step times that ``.ci/run`` prints. Not
       built yet: pending row ``iris:spec:link_rate``.
   * - R7
     - A 2 pF cap_cmim is about 37 x 37 um, and its TopMetal1 plate cannot lie under the
       TopMetal1 rails, which cover y = 7 to 178 um but for gaps of 2 to 7 um.
     - serious
     - Mc1 is a thin-oxide MOS capacitor, sized on the ramp bench because it sits in depletion
       near zero bias.
     - spec row clamp_ramp_on and fault rc_cap_open. Not built yet: pending rows
       ``iris:spec:clamp_ramp_on``, ``fault:rc_cap_open``, ``cell:iris_clamp_det``.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave the case below. Nothing was simulated
for it, because the bias tile does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - bias_startup times the tail until it reaches 90% of its own final value. A beta
       multiplier that never starts settles at leakage (say 1 uA), reaches 90% of that about
       when vdd arrives, and so meets the 2 us limit. A dead bias tile with no TX swing then
       passes both bias rows, and the fault bias_no_startup is not caught by its named row.
     - serious
     - The bias bench will start from every node discharged and print start_us as the time
       until the tail enters and stays within 3.4 to 5.0 mA. A tail that never gets there
       fails the run.
     - spec row bias_startup and fault bias_no_startup. Not built yet: pending rows
       ``iris:spec:bias_startup`` and ``fault:bias_no_startup``, whose reasons carry the rule.

Review of the lane plan
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The TX pads were three-state in Verilog and Liberty, but the swing needs a 50 ohm pull-up
       to vdd in the fixture. signoff judges z by pulling a pad to 0 V and to vdd through about
       5.7 kohm, and against 50 ohm to vdd the low pull reaches only 1.19 V at tt and 1.07 V at
       ss. A small TX with levels vdd - 0.15 and vdd - 0.05 failed 8 of 8 logic items, and only
       a 6 mV stated swing passed, which leaves the fault tx_outputs_swapped nothing to break.
     - serious
     - A released pair is modelled as both legs high (PADP = A | !EN, PADN = !A | !EN), which
       is what the pads do against the far-end termination, with no three_state in Liberty. The
       fixture's 50 ohm legs go to a source of their own at vdd, so the termination current is
       not counted in the cell's energy.
     - logic and arcs on iris_tx at tt and ss, and the fault tx_outputs_swapped, which logic
       catches (see the TX document). iris_lanes4 is not built yet: pending row
       ``cell:iris_lanes4``.
   * - L2
     - The logic check of iris_macro4 would simulate the whole extracted macro with both clamp
       tiles. A stand-in with the macro's pins (286 vectors, 468 steps of 2 ns) and 32
       extracted clamp fingers ran past signoff's 30 minutes at tt alone.
     - serious
     - Logic and arcs are judged on iris_lanes4, the four lanes and the bias tile as placed,
       without clamps. iris_macro4 is judged by DRC, LVS, LEF and a bench, and carries the
       Verilog and Liberty of iris_lanes4 under its own name.
     - logic and arcs on iris_lanes4, and the step times that ``.ci/run`` prints. Not built
       yet: pending rows ``cell:iris_lanes4``, ``cell:iris_macro4``.
   * - L3
     - The six-rate link bench takes 15 to 26 minutes a corner on a synthetic lane pair of 415
       extracted devices (214 s for one 127-bit run at 2 Gb/s, tt). Drawing wide devices with
       many fingers does not help, because Magic extracts every finger as a device.
     - moderate
     - The rate list runs from 3.4 Gb/s down and stops at the first rate with no bit error, so a
       healthy lane costs one run. Pad clamps use few wide fingers, and each bench prints its
       extracted device count beside its time.
     - spec row link_rate, and the step times that ``.ci/run`` prints. Not built yet: pending
       row ``iris:spec:link_rate``.

Pad protection study
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A gate-coupled local clamp of two sg13_lv_nmos in series conducts only through its
       channels in the models. It needs 1000 to 2000 um per device for 0.67 A under 4.0 V and
       then puts 580 to 1000 fF on the pad. The best point met both rows at tt (3.63 V, 577 fF)
       and missed pad_zap at ss (4.26 V, 595 fF). With 300 fF the pad reached 6.5 V.
     - serious
     - A diode from the pad to iovdd was studied next and dropped (C3 to C5). The pad
       protection work looks for more current per femtofarad from the local clamp, cascode
       included. No limit is eased, and a miss stays pending with its figures.
     - spec rows pad_zap and pad_cap, and the comparison table of the pad protection work. Not
       built yet: pending rows ``iris:spec:pad_zap``, ``iris:spec:pad_cap``,
       ``cell:iris_pad_esd``.
   * - P2
     - With the switch off and its tail node near 0 V, the TX switch saw 3.5 V drain-source
       during a 0.67 A zap at tt (3.8 V at ss), over the thin-oxide drain breakdown of 2.0 to
       2.7 V in the kit's process specification. In an RX lane the termination pulled a
       floating vdd up to 3.5 V, and the receiver's input gates sit on the pad.
     - serious
     - A sg13_hv_nmos cascode between each TX pad and its switch, its gate from iovdd. The zap
       bench reports the drain-source and gate-source voltage of every thin-oxide device on a
       pad path, a project row bounds drain-source at 2.0 V, and the RX inputs get secondary
       protection where needed.
     - the cascode of iris_tx, whose headroom the tx bench judges through tx_swing at ss. The
       zap bench's stress row is not built yet: pending row ``project:zap_pad_path_ds``.
   * - P3
     - A thin-oxide stack held within the kit's gate rating (1.65 V at 125 C) carries about
       535 uA/um at ss with 2.0 V across each device and adds about 0.5 fF/um, so no drive
       scheme passes 0.67 A under 4.0 V with less than about 600 fF. An actively driven lv
       stack reached 5.0 V at ss (358 fF added) with 3.18 V across its top device.
     - serious
     - The pad clamp is a thick-oxide sg13_hv_nmos (about 430 uA/um at ss, 0.23 fF/um as
       placed) whose gate is driven by a trigger fed from the pad. The best point so far is
       2000 um, 4.25 V at ss and 463 fF added, set by a 0.5 V edge overshoot. A faster trigger
       start-up and a gate limiter are the pad protection work.
     - spec rows pad_zap and pad_cap. Not built yet: pending rows ``iris:spec:pad_zap``,
       ``iris:spec:pad_cap``, ``cell:iris_pad_esd``.

Review of the revised TX and pad plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An 80/0.45 um cascode is fully on with the driver off, so its gate capacitance sits on
       the pad: cascode and switch come to 275 fF at tt against 47 fF for the switch alone. With
       the best local clamp point (577 fF) the pad is over 800 fF.
     - serious
     - The cascode is sized for capacitance (40 um gives 163 fF with the switch, 3% less tail
       current at ss), and the pad study includes it.
     - the tx bench's cap_ff, the capacitance at each pad of the extracted iris_tx with the
       driver off (40 um cascode and 80 um switch, see the TX document). spec row pad_cap on
       iris_lane_tx is not built yet: pending row ``iris:spec:pad_cap``.
   * - C2
     - With a diode to iovdd, a 0.67 A zap lifts iovdd to 2.5 V, which turns the cascode on,
       and the switch sees 1.7 V drain-source (2.2 V with a weaker clamp).
     - serious
     - The cascode gate is fed from iovdd through about 1 us (200 kohm and 5 pF, thick-oxide or
       MIM). The same zap then leaves 0.07 V across the switch.
     - the RC is built in iris_tx (rhigh of 200 kohm, a 34 x 34 um thick-oxide gate). The zap
       bench's stress row, which judges it, is not built yet: pending row
       ``project:zap_pad_path_ds``.
   * - C3
     - A positive pad-to-vss zap through a diode to iovdd has no modelled return from iovss to
       vss in the kit's ring, and the pad reaches 12.2 V at 0.67 A.
     - serious
     - The diode to iovdd is dropped.
     - none needed, the diode is not built
   * - C4
     - With iovdd off and vdd on, a diode to iovdd conducts from the far end: 6.6 mA a pad,
       which leaves an RX lane 23 mV of a 200 mV swing. It is the hazard that rules out a
       diode to vdd.
     - serious
     - Dropped, as in C3.
     - none needed, the diode is not built
   * - C5
     - The kit's 2 kV diode drops 6.6 V at 0.67 A by itself. Ten in parallel still drop 1.5 V
       at 190 fF, and a return diode another 1.4 V, which leaves about 1 V for the clamp under
       the 4.0 V limit.
     - serious
     - Dropped, as in C3.
     - none needed, the diode is not built

Review of the reconstructed detection circuit
---------------------------------------------

The detection circuit rebuilt from the clamp paper's text (see the clamp document) was reviewed
once before it was drawn, by one reviewer with only the requirements, the plan and the
reconstruction (the device table and the schematic). It worked the cases on the schematic with
the kit's models, the 16 fingers lumped as one stack (checked against 16 finger instances, 0.841 V
against 0.847 V of gate drive). Nine faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With estimated layout capacitance (the isolated PWell rings of Mc1, Mc2, M5 and Mr tied
       to iovdd, NWell junctions, 20 ohm and 300 fF on each gate net) the least gate drive at the
       2 V point of the ramp falls to 0.05 V at tt and 0.04 V at ss, against 0.7 V. 100 fF from a
       and e to iovdd alone gives 0.67 V.
     - serious
     - The rings no longer sit on the rail. Mc1's ring is tied to b, the rings of Mc2, M5 and Mr
       to a, and Mn1's to e (0.91 V at tt, 0.83 V at ss with the same estimates). The detection
       circuit sits under the iovss and core rails, away from iovdd, and gate routing is kept
       short.
     - spec rows clamp_ramp_on on the extracted tile, and clamp_ramp_wells, the same ramp
       with the kit's junction diodes of every well added, because the extraction has none
   * - D2
     - After the clamp fires on a powered rail (3.3 to 6 V in 10 ns, 100 ns, back to 3.3 V), pairs
       stay above 1.32 V for 12 us at tt and 4.8 us at ss (Mn1 gate-source 2.2 V at 2 us, the
       bottom stack device 1.46 V drain-source at 5 us). The stack's mid nodes and node v have
       no DC path, and e and d drain only through the diode chain.
     - serious
     - None yet. Ideal 2 Mohm bleeders (mid nodes to d and c, v to a) cut the tail to about 5 us
       but do not fit the tile as rhigh.
     - the recovery case of the events bench on the extracted tile, rows clamp_event_gate and
       clamp_event_ds. Both fail on today's tile: pending rows ``iris:spec:clamp_event_gate``
       and ``iris:spec:clamp_event_ds``.
   * - D3
     - Node v floats at cold. A 10 us power-up to 3.6 V at ss and -40 C puts 1.41 V on Mp2
       drain-source for 28 us.
     - moderate
     - None yet. -40 C is outside the specification's corners.
     - the cold case of the events bench (3.6 V in 10 us at -40 C, at tt and ss process), rows
       clamp_event_gate and clamp_event_ds, pending as in D2
   * - D4
     - A 1 us power-up at ss puts 1.35 V on Mp3 and on the bottom stack device for 0.7 us, and a
       700 ns ramp fires the clamp (867 mA).
     - moderate
     - The clamp is rated for supply ramps of 10 us or slower, the power-up row's ramp.
     - spec row clamp_powerup at 10 us, and the power-up cases of the events bench, which report
       the fastest of 100 ns, 700 ns and 1 us that keeps the clamp at 1 mA or less and the pairs
       after a firing ramp lets go
   * - D5
     - A +0.6 V glitch of 20 ns with 1 ns edges on a powered rail fires the clamp (1.94 A at ss
       from an ideal source), and it stays on for 0.8 us.
     - moderate
     - None yet. The requirements set no noise limit. An RC-triggered clamp fires on any edge
       fast enough, so the rail's decoupling must keep steps slower.
     - the glitch case of the events bench, which reports the peak rail current and the stack's
       largest gate drive, rows clamp_event_gate and clamp_event_ds, pending as in D2
   * - D6
     - A fall of the rail from 3.3 V to 0 in 100 ns puts 1.64 V on the gate-source of Mp1 and M1,
       because R1 and Mc1 hold b up.
     - low
     - None yet (a diode from b to iovdd was proposed).
     - the power-down case of the events bench, rows clamp_event_gate and clamp_event_ds,
       pending as in D2
   * - D7
     - A step of the rail from 3.3 to 3.6 V with 1 ns edges puts 1.375 V on Mp2 drain-source for
       4 ns.
     - low
     - None.
     - the step case of the events bench, rows clamp_event_gate and clamp_event_ds, pending as
       in D2
   * - D8
     - The device table said Mc1 is inverted in an event. A C-V run of the 40/5 um NMOS gives
       0.34 pF at 0 V and 2.1 pF at 0.4 V, and in the ramp b is only 0.1 to 0.4 V above a.
     - low
     - The text is corrected.
     - the clamp document
   * - D9
     - The operating point does not converge at ss, -40 C and 3.6 V, and the fallback result
       shows false 1.47 V pairs. With the kit's isolbox diodes in the netlist it returned a 2.4 A
       rail current.
     - moderate
     - The steady benches give Newton a start (.nodeset) at the thirds of the rail on every
       inner net, and the tile labels those nets. A clean-clone run of commit 10e8f7b showed the
       need: the extracted netlist came out with its pieces named in another order, and the
       operating point at tt fell back to ngspice's transient op, with -9119 nA of rail current.
       A failed operating point voids the run, and signoff notes a transient fallback.
     - spec rows clamp_overstress, clamp_leak_tt, detector_overstress

Noted for the designers, with no limit to judge them against: the highest leakage is at ff and
125 C (23.5 uA at 3.3 V, above the 20 uA that the ss row allows, but ff is not a specification
corner), and in the ramp the stack's gates are driven close to the rail, up to 5.9 V gate-source
on the bottom device, which the models cannot rate.

Review of the rail-event, hv clamp, bias and tile plan
------------------------------------------------------

After the central cells landed, the plan's rail-event rating of the clamp, the hv reference
clamp, the bias tile, the spacer and corner tiles and the order of work were reviewed by one
reviewer with the requirements, the plan and the work items. Four faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - One RC timer sets both how long the clamp holds and the fastest power-up that does not
       fire it. An HBM network of 1.5 kohm and 100 pF leaves less than 1.32 V of its charge on
       the rail only after about 1.1 us, and a timer long enough for that lags a 1 us power-up
       by about 2 V, while today's 200 ns timer already fires at 700 ns at ss. Rows that judged
       fast power-ups outside a window set by the clamp's own conduction would fail by
       construction or excuse a false trigger.
     - serious
     - Power-up stays rated at the locked row's 10 us. Faster ramps report the fastest one that
       keeps the clamp at 1 mA or less, and the pairs after a firing ramp lets go. The conduction
       window is fixed by the stimulus (see the clamp document).
     - the events bench on the extracted tile at tt and ss: rows clamp_event_gate and
       clamp_event_ds over the HBM and recovery cases, the figure powerup_fastest_ns and the HBM
       release and rail figures. Both rows fail on today's tile: pending rows
       ``iris:spec:clamp_event_gate`` and ``iris:spec:clamp_event_ds``.
   * - E2
     - A beta multiplier without its start-up device, started from 0 V with vdd ramped in 1 us
       or 100 us, reached 90% of its current within 0.94 us of vdd's 90% point, because the
       ramp kicks the loop on through its capacitances. The fault bias_no_startup could not fail
       bias_startup on the ramps alone. Held at zero current with vdd up and then released, the
       same loop stayed off for 5.4 us at tt.
     - serious
     - The bias bench adds a start from the loop's zero-current state with vdd already up, and
       start_us is the largest of the three starts. The loop nodes are labelled in the tile.
     - spec row bias_startup and fault bias_no_startup. Not built yet: pending rows
       ``iris:spec:bias_startup`` and ``fault:bias_no_startup``.
   * - E3
     - On the extracted clamp tile (1005 devices) a time point costs about 57 ms, and the event
       cases at the spans their figures need come to about 65 minutes of CPU, on top of 38
       minutes of CI without the duplicate bench steps.
     - serious
     - The event benches get 10 minutes of CPU at tt and ss together (about 10,000 points),
       with fine steps only at the stimulus edges, long steps in the tails and a step count on
       every run. The HBM run is read to 2 us after the release.
     - the events bench, which prints each case's points and seconds, and the spec stage's time
       in the closing note of the work that added it
   * - E4
     - The pending row kit_abutment_array and row R2 name the macro between kit cells, but the
       tile work would have closed the row with a tile-level array, and the macro's end spacer
       (no bias pins on its outer side) differs from the tile-level spacer.
     - moderate
     - The tile-level array is kit_abutment_tiles. kit_abutment_array stays for the macro, which
       brings the end-spacer variant.
     - Not built yet: pending rows ``cell:kit_abutment_tiles`` and ``cell:kit_abutment_array``.

Findings of the third review's studies
--------------------------------------

The same review measured the landed cells (the extracted TX and receiver, the pad protection on
the schematic at tt and ss) and read the process specification for the thick-oxide ratings.
Four more faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The process specification rates the hv NMOS at VGS 3.3 V only for L of 0.6 um or more
       (section 2.4). The TX cascodes are 40/0.45 um with their gate at iovdd once powered, and
       the MOS capacitor that holds that gate sees iovdd, 3.6 V at the kit's highest I/O supply.
       The overstress measurement rates only thin-oxide devices, so the sign-off does not see it.
     - serious
     - Cascodes at L 0.6 um or more, a cascode gate bias that keeps every hv VGS within 3.3 V at
       iovdd 3.6 V, and hv devices rated by the measurement.
     - TX rows tx_overstress_lv and tx_overstress_hv. Not built yet: pending rows
       ``project:tx_overstress_lv`` and ``project:tx_overstress_hv``.
   * - T2
     - Counting the whole TX pad (170 fF of driver, 25 fF of bond pad and the doubled vss
       diode, 245 fF before any clamp), an RC-timed hv clamp reached 4.25 V at ss with 717 fF.
       At L 0.6 um a clamp needs about 2060 um at ss, about 706 fF by itself.
     - serious
     - A level-triggered drive (an hv PMOS from the pad onto the clamp gate, switched by a
       two-diode detector, no timer). A 1400 um clamp at L 0.45 met both pad rows on the
       schematic (3.70 V at ss, 592 fF). Its gate sits at 0 V in normal operation, so it is
       judged as a conducting device (G4).
     - spec rows pad_zap and pad_cap. Not built yet: pending rows ``iris:spec:pad_zap`` and
       ``iris:spec:pad_cap``.
   * - T3
     - During a 0.67 A zap on an RX pad with vdd held only by 1 Mohm, vdd follows the pad through
       the 50 ohm termination and the receiver's tail sees 2.5 to 3.2 V drain-source, over the
       2.0 V row.
     - serious
     - The RX zap bench models what holds vdd in the ring as the kit draws it (G1). The macro
       brings its own vdd-to-vss clamp where that still fails, and the input gates get secondary
       protection where the bench still shows stress.
     - the zap bench's RX rows. Not built yet: pending row ``project:zap_rx``.
   * - T4
     - Over 30 mismatch samples the extracted receiver's input offset has a standard deviation
       of 5.0 mV at tt and 5.2 mV at ss, worst +18.5 mV at ss, and the three worst samples
       resolve exactly 50 mV at ss, the locked limit with no margin.
     - serious
     - A DC offset row over 30 samples (3 sigma at most 10 mV at tt and ss) and a receiver sized
       for it, with sensitivity on the worst samples as a study.
     - the receiver's offset row. Not built yet: pending row ``project:rx_offset``.

Review of the thick-oxide rating and pad plan
---------------------------------------------

The thick-oxide rating, the revised pad paragraphs and the TX rating work were reviewed by one
reviewer with the requirements and the plan, on short schematic runs with the kit's models and
the kit's I/O netlists. Five faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The RX zap fix put the kit's sg13g2_IOPadVdd between vdd and vss, but that cell clamps vdd
       to iovss, and iovss reaches vss only through the antenna diodes of sg13g2_IOPadVss. With
       the ring as drawn and PADP at 3.7 V, the receiver's tail sat at 3.27 V, over the 2.0 V
       row. Only an ideal join gave 1.42 V.
     - serious
     - The RX zap bench models the ring as the kit draws it and runs the ideal join only as a
       labelled second case. The macro brings its own vdd-to-vss clamp where the modelled case
       fails.
     - the zap bench's RX rows. Not built yet: pending row ``project:zap_rx``.
   * - G2
     - A cascode gate of about 2 V was suggested for the TX. At ss with an ideal 100 uA, a
       40/0.6 um cascode then gives 2.82 mA (141 mV of swing), under both bias_tail and
       tx_swing. 2.4 V gives 3.45 mA with 50 ohm legs, and 2.5 V is needed with the 75 ohm ss
       termination.
     - serious
     - The gate is at least 2.5 V at iovdd 3.3 V and at most 3.3 V at 3.6 V, a divider of 0.76
       to 0.92 of iovdd, judged in the tx bench at ss.
     - the tx bench at ss with rows bias_tail, tx_swing and tx_overstress_hv. Not built yet:
       pending rows ``project:tx_overstress_hv`` and ``iris:spec:bias_tail``.
   * - G3
     - The rule that every hv VGS stays within 3.3 V at iovdd 3.6 V fails any static CMOS stage
       on the rail and the RC node of an hv clamp by construction. The kit's own IOPadIOVdd and
       output pads break it too, while the lv rating was derived from the highest library
       supply.
     - serious
     - At vddio 3.3 V every hv VGS stays within 3.3 V. At 3.6 V a gate tied to the rail may see
       3.6 V, as in the kit's own characterised I/O cells, and that is reported. Kit
       subcircuits in benches are reported by name, not judged.
     - the hv clamp's steady bench and tx_overstress_hv. Not built yet: pending rows
       ``iris:spec:hv_leak_tt`` and ``project:tx_overstress_hv``.
   * - G4
     - Three rules gave three verdicts on the one pad clamp that met both pad rows (1400 um, L
       0.45, 3.48 V on its gate during the zap): outside the L rule, reported inside a
       conduction window, unrated under the TX rating's measurement.
     - serious
     - One policy for both oxides. A device meant to conduct during a zap has its gate pairs
       inside the window reported, and the L rule covers only gates that see iovdd in normal
       operation.
     - spec rows pad_zap and pad_cap. Not built yet: pending rows ``iris:spec:pad_zap`` and
       ``iris:spec:pad_cap``. The same policy is applied to the clamp's events bench.
   * - G5
     - The TX's hv row judges only VGS in steady state, and hv drain-source stress comes only
       from a zap, which the TX rating work left to the pad work.
     - moderate
     - hv drain-source stress is judged on the zap bench.
     - the zap bench's rows. Not built yet: pending row ``project:zap_pad_path_ds``.

Faults found in landed views
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With PADP equal to PADN, as a released TX pair gives, the receiver model gave Y = PADP,
       while the extracted cell reads 0 at tt and ss, set only by its offset.
     - moderate
     - The model gives x for equal inputs.
     - tests/cells/test_rx_model.py
