Design review
=============

The table below carries the findings of the plan's design review, as the document "Design
review of the iris-pad plan" records them, in our own words. Its reviewers had only the
requirements and the plan, worked concrete cases and reported faults with their failing cases.
For each case the table gives how the plan was changed and which test or run covers it. A
cover that does not exist yet is named by its row on ``signoff/pending``.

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
     - spec rows term_r_tt, term_r_ss and link_rate. Not built yet: pending rows
       ``iris:spec:term_r_tt``, ``iris:spec:term_r_ss``, ``iris:spec:link_rate``.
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
       thin-oxide local clamp that works unpowered. Its capacitance counts in the pad budget.
     - spec rows pad_zap, pad_zap_2kv (stretch) and pad_cap. Not built yet: pending rows
       ``iris:spec:pad_zap``, ``stretch:pad_zap_2kv``, ``iris:spec:pad_cap``,
       ``cell:iris_pad_esd``.
   * - R6
     - A link bench on the extracted four-lane macro carries both clamp tiles, over a thousand
       fingers. A 127-bit transient at 2 Gb/s then takes 19 to 37 minutes a corner, past the
       command's 30-minute run limit and the 60-minute CI budget.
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
