Tile template
=============

Every iris tile has the height of a kit I/O cell, so that its rails line up with the
pad ring's rails when the tile is placed in the ring. The pad edge is at y = 0 and the
core edge at y = 180 um. A tile is one pad slot wide (80 um), two slots for a lane, or a
whole number of the 1 um I/O site for spacers.

We do not type these numbers into the generators. ``python3 -m iris.template`` reads
them from the kit's ``sg13g2_io.lef`` (cell ``sg13g2_IOPadIn`` and ``sg13g2_Corner``) and
``sg13g2_tech.lef``, adds a few policy numbers of our own, and writes
``iris/template.toml``. Every generator reads that file. The file is committed, and a
test rebuilds it and compares the bytes, so a kit update that moves a rail shows up as a
failing test rather than as a DRC error in a finished tile.

The numbers
-----------

All lengths are in um, y is measured from the pad edge.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - item
     - value
     - source
   * - pitch (one pad slot)
     - 80
     - SIZE of sg13g2_IOPadIn
   * - height
     - 180
     - SIZE of sg13g2_IOPadIn, equal to the site height
   * - site
     - sg13g2_ioSite, 1 x 180
     - SITE of sg13g2_IOPadIn
   * - corner tile
     - 180 x 180, sg13g2_cornerSite
     - SIZE and SITE of sg13g2_Corner
   * - iovss (3.3 V ground)
     - TopMetal1 7.0-32.5, 34.5-60.0, 126.0-134.0; TopMetal2 8.5-31.0, 36.0-58.5, 127.5-132.5
     - pin iovss of sg13g2_IOPadIn
   * - iovdd (3.3 V)
     - TopMetal1 66.0-91.5, 93.5-119.0; TopMetal2 67.5-90.0, 95.0-117.5
     - pin iovdd
   * - vdd (1.2 V)
     - TopMetal1 140.0-158.0, no TopMetal2
     - pin vdd
   * - vss (1.2 V ground)
     - TopMetal1 160.0-178.0, no TopMetal2
     - pin vss
   * - pad pin
     - x 5-75 of each slot, y 0-3, TopMetal2 and TopMetal1
     - pin pad of sg13g2_IOPadIn (the kit draws it on Metal2 to TopMetal2)
   * - Metal2 tracks
     - vertical, pitch 0.48, offset 0, width 0.20
     - LAYER Metal2 of the technology LEF
   * - core-side signal pins
     - Metal2 tracks whose wire stays 3 um inside the tile, reaching y = 180
     - derived, see below
   * - bias bus
     - Metal4 at y 135.36, 136.32, 137.28, 138.24, width 0.20
     - derived, see below
   * - outer-edge keep-out
     - 3 um on Metal1 to Metal5, Activ and NWell along a macro's two outer sides
     - policy
   * - latch-up distances
     - LU.a = LU.b = 20
     - SG13G2 Layout Rules, section 7.2.2

The file also holds pitch, offset, width and minimum spacing of Metal1 to Metal5,
TopMetal1 and TopMetal2, the database unit (1000 per um) and the manufacturing grid
(0.005 um).

Rails
-----

Our tiles draw the four rails on TopMetal1 and TopMetal2 only, across the full tile
width, at exactly the kit's y ranges. Metal1 to Metal5 are left to the tile's own wiring.
The kit's cells have no TopMetal2 on vdd and vss, and neither do we. The 1.2 V rails are
only for the lane circuits and are never shared with core rows.

The kit cells also carry their rails on Metal3 to Metal5, right up to their sides. These
ranges are recorded in ``kit_lower_rails`` because they are the reason for the outer-edge
keep-out. Note that the kit swaps vdd and vss on Metal3 (vss 140-158, vdd 160-178) and
that Metal4 is narrower (vdd 140-155.8, vss 162.2-178).

Signal pins
-----------

Core-side pins are Metal2 rectangles that reach the core edge at y = 180. Their x
positions are Metal2 tracks of the technology LEF (x = offset + n x 0.48 um) in the tile's
own frame, and the whole wire must lie at least 3 um inside the tile, so that any tile
can sit at a macro's outer side without breaking the keep-out. ``signal_pins.tiles``
lists the allowed positions for a one-slot tile (154 tracks, x = 3.36 to 76.80) and a
two-slot tile (320 tracks, x = 3.36 to 156.48). A generator picks its pins from that list.

Note that 80 um is not a whole number of 0.48 um tracks, so the second slot of a lane tile
does not repeat the first slot's positions. The Metal2 grid repeats every 12 um
(``grid_repeat``). The positions are on the chip's routing grid only when the tile's
origin is at a multiple of 12 um and the tile is not rotated. On the left and right sides
of a ring the tile is rotated and the pins run horizontally, so the router reaches them
off its preferred direction. This is the same situation as the kit's own ``p2c`` pin,
which is not on the Metal2 grid either.

Bias bus
--------

The bias tile sends its gate voltages to the lanes on a few Metal4 wires that run across
every inner tile at fixed y, with pins on both sides. The rule is:

1. Take the gap between TopMetal1 and TopMetal2 rails directly below the lowest TopMetal1
   range of vdd. In the kit this is y = 134 (top of iovss) to 140 (bottom of vdd). No rail
   lies above the bus there, so no rail via stack ever has to cross it.
2. Shrink the gap by a 1 um margin on both sides, giving the band 135 to 139.
3. Put the tracks at multiples of the Metal4 pitch (0.48 um, offset 0) whose whole wire
   lies in the band, starting from the lowest.
4. Use every second track. Two Via3 or Via4 landings on Metal4 are 0.29 um wide
   (cut 0.19 um plus 0.05 um enclosure each side) and would be 0.19 um apart on adjacent
   tracks, below the 0.21 um Metal4 spacing. The script computes this step from the
   technology LEF.
5. Take the first four tracks. The script fails if the band holds fewer.

Note that Metal4 is a vertical layer in the technology LEF, so the bus runs against the
preferred direction. That is fine because the bus only connects abutting tiles and is
never routed. The bus stops inside the end spacers, which have no bias pins on their
outer side, so it never meets the kit's Metal4 rails at a macro's outer side.

Outer-edge keep-out
-------------------

Along the two outer sides of a macro, the outer 3 um carry nothing on Metal1 to Metal5,
Activ and NWell. Only our TopMetal rails run through. The kit's cells run their lower-metal
rails and their Activ and NWell guard bands to their sides, and any of our shapes there
would merge with them or break a spacing rule. The script checks that 3 um is at least the
largest spacing a kit shape at the edge can ask of ours. The largest is NW.b1 (1.8 um,
from the kit's DRC rule values), ahead of the 0.60 um wide-metal spacing of Metal1 to Metal5.

Tap and guard policy
--------------------

* Every NWell is tied with the kit's ``ntap1`` and every PWell and the substrate with
  ``ptap1``, so that LVS sees each tie as a device.
* No P+ Activ inside an NWell is farther than LU.a = 20 um from an nSD-NWell tie, and no
  N+ Activ in a PWell farther than LU.b = 20 um from a pSD-PWell tie (SG13G2 Layout Rules,
  section 7.2.2). The script reads both values from the layout rules with ``pdftotext``
  and checks them against the kit's DRC rule values.
* Devices whose drain is on a pad get guard rings as in the latch-up protection on output
  buffers (SG13G2 Layout Rules, section 7.2.1): ptap1 around the NMOS, ntap1 around the
  PMOS, and a double ring between NMOS and PMOS buffers and toward internal circuits.
* A thin-oxide device on the 3.3 V rail sits in a well tied to its own source. A PMOS gets
  its own NWell tied by ntap1. An NMOS above the bottom of a stack sits in an isolated
  PWell, that is nBuLay with an NWell ring tied by ntap1 (the kit's isolbox construction),
  with ptap1 inside. Then every terminal pair, bulk included, sees the same voltage limit.

Note that the layout rules say that latch-up rules are not checked by default. The sign-off
DRC runs both: in the whole ``signoff run`` that ``.ci/run`` made on a clean clone of commit
3321ee5, the log of the kit's main deck shows rule LU.b executed and the log of its extra
rules reports LU.a with no error on iris_clamp_finger. The template only records the numbers
and the policy text. The distances are left to that DRC, and our tap-policy check
(``python3 -m iris.measure.taps``) checks that every tie strip a generator draws is a whole
kit ptap1 or ntap1.

Reading the template
--------------------

Generators call ``iris.template.load()``, which returns the committed file as a dict
(``tomllib``). A lane tile generator draws the rails, the two pad pins and a core-side pin
like this::

    import klayout.db as db
    from iris import layers, template

    tpl = template.load()
    pitch = tpl["tile"]["pitch"]
    width = 2 * pitch

    def box(x1, y1, x2, y2):
        return db.DBox(x1, y1, x2, y2)

    layout = db.Layout()
    layout.dbu = 1 / tpl["units"]["database_microns"]
    cell = layout.create_cell("iris_lane_tx")
    index = {name: layout.layer(*layers.drawing(name)) for name in ("TopMetal1", "TopMetal2", "Metal2")}

    # rails
    for name in tpl["rails"]["names"]:
        for layer in tpl["rails"]["layers"]:
            for low, high in tpl["rails"][name][layer]:
                cell.shapes(index[layer]).insert(box(0, low, width, high))

    # pad pins, one per slot
    for slot in range(2):
        x1, x2 = (x + slot * pitch for x in tpl["pad_pin"]["x"])
        y1, y2 = tpl["pad_pin"]["y"]
        for layer in tpl["pad_pin"]["layers"]:
            cell.shapes(index[layer]).insert(box(x1, y1, x2, y2))

    # a core-side pin near the middle
    pins = tpl["signal_pins"]
    tracks = next(tile for tile in pins["tiles"] if tile["width"] == width)["x"]
    x = tracks[len(tracks) // 2]
    half = pins["width"] / 2
    cell.shapes(index["Metal2"]).insert(box(x - half, pins["edge"] - 5, x + half, pins["edge"]))

The rail list includes TopMetal2 for every rail, and for vdd and vss it is empty.

Regenerating
------------

Run ``python3 -m iris.template`` from the repository root with ``PDK_ROOT`` set. The
options ``--io-lef``, ``--tech-lef``, ``--rules`` (a PDF, or text from
``pdftotext -layout``) and ``--drc-values`` point at other inputs, and ``--out`` at
another output file. The script needs ``pdftotext`` from the poppler-utils package. It
writes nothing and exits with 1 when an input is missing or garbled (a missing macro,
SIZE or LAYER entry, a RECT without four numbers, an unclosed block), when the pitch is
not a whole number of sites, when a rail does not cross the whole tile, leaves the tile or
overlaps another rail, when the pad pin is missing on a TopMetal layer or touches a rail,
when the bias band holds too few tracks, or when the layout rules and the DRC rule values
disagree. The tests in ``tests/test_template.py`` run it on the kit and on the small LEF
files in ``tests/cases/template_*``.
