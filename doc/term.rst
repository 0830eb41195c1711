The termination
===============

iris_term terminates a current-mode pair at the receiving end. Each pad has one rsil leg of
50 ohm at tt to a centre tap on VDD, so a TX lane's 4 mA tail drops 200 mV across the leg of the
pad it pulls down, and the other pad sits at VDD. rsil is salicided n-doped poly with a sheet
resistance of 7.0 ohm and a temperature coefficient of 3100 ppm/K (SG13G2 Process
Specification, section 2.7). A leg of 50 ohm at tt is therefore about 73 ohm at ss, with the
kit's worst-case sheet of 7.98 ohm at 125 C. The specification bounds each corner on its own,
42.5 to 57.5 ohm at tt and 55 to 80 ohm at ss, and the link is judged at ss with that
termination.

Sizing
------

A leg carries the whole tail of a TX lane, up to 5.0 mA at the top of the tail window. The
process specification limits rsil's current by its contacts (section 2.7), and a contact carries
0.3 mA (section 2.15), so a head needs 17 contacts. The kit's rsil head is one slot of contacts
across the leg, which holds 19 at the contact pitch of a 6.5 um leg (5.7 mA). Its Metal1 is
6.46 um wide, for 6.5 mA at 1 mA/um. The leg is 43.85 um long, which gives 50.05 ohm at tt with
the wiring after extraction. The kit's model leaves the head resistance out of an extracted
leg and the extraction puts it back with the heads' metal, so the schematic's 48.2 ohm at tt
comes out 1.9 ohm higher.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - PADP, PADN
     - The pads, on Metal2 to Metal5 at the bottom edge.
   * - VDD
     - The centre tap, on Metal5 along the top edge.
   * - VSS
     - The substrate ties (ptap1 on three sides), on Metal2.

The cell is 20 x 49.25 um. Both legs stand side by side with the same wiring, so they match by
construction.

Results
-------

The bench ``term`` holds both pads at the common mode of a driven pair (vdd - 0.1 V) and the
centre tap at vdd, and takes each leg's resistance from its own current. r_ohm is the mean of the
two, half the resistance between PADP and PADN through the tap. The figures come from
the whole ``signoff run`` on the extracted cell at commit ea5848e, and the mismatch from the
same bench with 30 mismatch samples at tt in that run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - r_ohm, extracted
     - 50.05 ohm
     - 73.39 ohm
     - 42.5 to 57.5 (tt), 55 to 80 (ss)
   * - r_ohm, schematic
     - 48.16 ohm
     - 71.94 ohm
     -
   * - hand figure for the schematic
     - 48.31 ohm
     - 72.15 ohm
     -
   * - leg mismatch, largest of 30 samples
     - 0.24%
     -
     - 2% (project row term_mismatch)

The hand figure is the sheet resistance times the drawn squares (43.85 / 6.5) plus 4.5 ohm um of
head resistance at each end, scaled by the temperature coefficients from 27 C. The test of the
cell compares it with the bench on the schematic at both corners, within 1%.
