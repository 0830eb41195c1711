Tap check
=========

The tap and guard policy of the tile template (Tile template, section "Tap and guard policy")
asks that every NWell is tied with the kit's ``ntap1`` and every PWell and the substrate with
``ptap1``. The sign-off LVS treats both devices as wires, and the sign-off DRC only asks that
some tie lies within the latch-up distance. A clamp finger with the pSD deleted over one of the
three body-tie strips of an isolated PWell therefore passes both, because the other two strips
still meet the distance, although the strip is now n+ in the PWell. The tap check closes that
hole. It reads the GDS of a cell and checks that every tie strip in it is a whole kit ptap1 or
ntap1, with the implant on the right side of the well and contacts along its length.

Running the check
-----------------

::

    python3 -m iris.measure.taps build/gds/iris_clamp_finger.gds [more GDS files]

The top cell of each file is the cell named by the file's stem. The check prints one line for
every fault, naming the cell, the strip's Activ box and what is wrong, and ends with a count
such as ``checked 23 tie strips in 1 of 1 files, 0 faults``.

It exits with 1 when it finds a fault, and also when it cannot check a file: a file that is
missing, is not GDS (its first record is not a GDS HEADER), is cut short, has no cell of that
name, or has no tie strip at all. Such a file gets one line starting with ``error:`` on stderr,
and the other files are still checked. The check does not need the kit.

Tie strips
----------

The cell is flattened, so a GDS that has lost its hierarchy is checked in the same way as one
straight from the generator. Every Activ shape that no GatPoly crosses is a tie strip.

We take the Activ shapes as drawn and do not merge them. Merging would join the four abutting
strips of a guard ring into one ring polygon, and the ntap1 strips of the clamp finger's NWell
rings into one ladder, and a gap along the strip is not defined for such shapes. Drawn shapes
are what the kit's PCells put down, so each one can be compared with a kit tap. Two cases need
care:

* The kit's nmos draws a small Activ square (0.3 x 0.3 um) at the foot of each source and drain
  strip, on top of its main Activ. No GatPoly crosses the square, so a shape that lies wholly
  inside an Activ shape crossed by GatPoly is taken as part of that device and is skipped.
* Where two levels of the clamp finger share a ring strip, the same ntap1 is drawn twice. A
  strip that lies wholly inside another strip (the same box included) adds no silicon and is
  counted once.

Rules
-----

The well decides which tap a strip must be. NWell and pSD are merged before they are compared
with the strip.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - strip
     - must be
     - passes when
   * - outside every NWell
     - ptap1
     - its Activ lies wholly under pSD
   * - wholly inside NWell
     - ntap1
     - its Activ touches no pSD (a pSD that only abuts its edge is a fault)
   * - partly in an NWell
     - neither
     - never

Every strip must then be a rectangle and carry Cont cuts that lie wholly inside it, each
wholly under drawn Metal1 (pin shapes do not count). A cut that is not under Metal1 is a fault
of its own and does not count as a contact. Along x and along y, no stretch of the strip may go
without a cut for more than ``TAP_GAP_LIMIT`` = 0.25 um, measured between cuts and from each
end of the strip. We check both directions because a square strip has no long side, and the
kit fills a wide tap with a full array of cuts in any case.

The limit is the largest gap that the kit's own PCells leave. Its cut array is centred in the
tap, so the gap at an end is largest when one more cut almost fits, that is Cnt.c + (Cnt.a +
Cnt.b1) / 2 = 0.07 + (0.16 + 0.20) / 2 = 0.25 um. We confirmed it by drawing ptap1 and ntap1
over many widths and lengths from 0.30 um, the smallest tap that holds a cut, and the sweep is
recorded beside the constant. The tests draw a smaller sweep, check that every kit tap passes
and that the largest gap found is exactly the limit. For example, a 0.36 x 5.0 um ptap1 has 14
cuts 0.18 um apart and 0.21 um from each end. With one of its two middle cuts removed it
leaves 0.52 um without a cut and fails.

What the check leaves to others
-------------------------------

* Latch-up distances (LU.a and LU.b, SG13G2 Layout Rules, section 7.2.2) are the sign-off DRC's
  rules and are not checked again here.
* Spacing, width and enclosure rules, for example the pSD enclosure of the ptap1 Activ or the
  NWell enclosure of the ntap1, are DRC rules.
* Whether a tie reaches the right net is for LVS. The check does not follow Metal1 beyond the
  cuts and does not look at nBuLay or at which well a strip ties.
* Any Activ that no GatPoly crosses is taken as a tie strip. A cell with a diode or another
  device without a gate will show it as a fault until the check learns that device.

Result on iris_clamp_finger
---------------------------

The GDS was written with ``python3 -m iris.build --out OUT iris_clamp_finger`` and checked with
``python3 -m iris.measure.taps OUT/iris_clamp_finger.gds``, which printed::

    checked 23 tie strips in 1 of 1 files, 0 faults

The 23 strips are what the construction gives. Each of the three levels has three ptap1 strips
around its device and four ntap1 strips in its ring, neighbouring levels share one ring strip,
and the guard ring adds four ptap1 strips (3 x 7 - 2 + 4).

The two planted faults in ``tests/faults`` delete the pSD over one body-tie strip of an isolated
PWell, the right strip of the bottom level and the left strip of the top level. On the first
one the check prints::

    iris_clamp_finger: strip x 14.790 to 15.150, y 3.390 to 8.890 um: outside every NWell, so it must be a ptap1, but pSD misses x 14.790 to 15.150, y 3.420 to 8.890 um
    checked 23 tie strips in 1 of 1 files, 1 fault

The box is the strip's Activ, 0.03 um inside the pSD box that the patch deletes (x 14.76 to
15.18, y 3.36 to 8.92 um). Note that the pSD of the level's bottom ptap1 still covers 0.03 um at
the foot of the strip, so the fault reads "pSD misses" rather than "no pSD covers it".
