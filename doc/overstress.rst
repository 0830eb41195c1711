Overstress measurement
======================

Our clamp puts thin-oxide devices (sg13_lv_nmos and sg13_lv_pmos, rated for
1.2 V) on the 3.3 V rail. They sit in stacks, and each one is in a well tied
to its own source, so that no single device should see more than about a
third of the rail. The specification holds every terminal pair of every
thin-oxide device to 1.32 V. The overstress measurement checks that claim on
the simulated circuit. It takes the operating point from ngspice and reports
the largest voltage across any terminal pair of any thin-oxide device of the
kit, with the device and the pair named.

The six pairs are gs, gd, gb, ds, db and sb, taken as absolute values. The
measurement does not judge the figure. The spec rows do: ``finger_overstress``
holds the figure of the ``finger_steady`` bench on ``iris_clamp_finger`` to
1.32 V at vddio 3.3 V and 3.6 V, ``detector_overstress`` that of
``det_steady`` on ``iris_clamp_det``, and ``clamp_overstress`` and
``clamp_overstress_hi`` that of the ``steady`` bench on the whole clamp tile
``iris_clamp_lv``.

A figure that is too low would pass a clamp that breaks its devices, so the
measurement fails with an error whenever it cannot see every device, rather
than print a figure from the devices it did find.

How it works
------------

The measurement reads three files.

============  ===============================================================
input         what is read
============  ===============================================================
netlist       the flat extracted netlist that ``signoff extract`` writes, one
              ``.subckt`` per cell, devices as X cards calling the kit's model
              subcircuits (``XM1 d g s b sg13_lv_nmos w=5u l=0.13u ng=4``)
deck          the ngspice testbench, title line first, whose X cards
              instantiate the cells (``xdut rail 0 g1 g2 g3 iris_clamp_finger``)
rawfile       the ASCII rawfile that ngspice writes after ``op`` with
              ``set filetype=ascii`` and ``write FILE``
============  ===============================================================

Starting from the top level, every X card is expanded through the subcircuits
of the netlist (and of the deck, if it defines any), to any depth. The top
level is the deck's own elements together with any element of the netlist
placed outside a ``.subckt``, because ngspice reads the netlist as an included
file. Ports take the caller's nets, and inner nets get the instance path as
ngspice names them, so net ``n3`` of ``x1`` inside ``xdut`` is ``xdut.x1.n3``.
Nodes ``0`` and ``gnd`` are ground everywhere, and nets named in ``.global``
keep their own name. The device is named by its path, for example
``xdut.x1.xm1``.

The expansion stops at a device of a watched model. An X, M or N card counts
when the last name before its parameters is watched, whatever its letter, so
``N1 d g s b sg13g2_lv_nmos_psp w=1u l=0.13u`` is read like ``M1 d g s b
sg13_lv_nmos``. By default every thin-oxide device of the kit is watched.

.. list-table:: Thin-oxide devices rated by default
   :header-rows: 1

   * - Model
     - Nodes
     - Terminals
   * - sg13_lv_nmos, sg13_lv_pmos
     - 4
     - d g s b
   * - nmoscl_2, nmoscl_4
     - 2
     - VDD is d, VSS is g, s and b
   * - sg13g2_lv_nmos_psp, sg13g2_lv_pmos_psp and their ``_rf`` forms
     - 4
     - d g s b
   * - nmoscl_psp, nmoscl_psp_rf
     - 4
     - d g s b

The first two rows are the subcircuits that our netlists call. The clamp
cells ``nmoscl_2`` and ``nmoscl_4`` are one thin-oxide NMOS inside the kit,
with gate, source and bulk on VSS, so we rate them as that device. Three of
their pairs then carry the VDD to VSS voltage and the other three are zero.
The ``_psp`` names are the OSDI models that the kit itself places on N cards.

Every other subcircuit of the kit's ngspice model files (rsil, ptap1,
dantenna, sg13_hv_nmos and the rest) is a known leaf. It is not rated, and
it is listed in a ``note:`` line on stderr. M and N cards of models that are
not watched are listed the same way. The two lists are the tables
``THIN_OXIDE`` and ``KIT_LEAVES`` in ``iris/measure/stress.py``.
``test_every_kit_device_is_in_a_table`` reads the kit's model files and fails
when a ``.subckt`` of any of them, or a ``.model`` of the thin-oxide files
(``sg13g2_moslv_mod.lib`` and ``sg13g2_moslv_parm.lib``), is in neither
table. This way a kit update cannot slip a new device past the measurement.

Each terminal's voltage is then looked up in the rawfile, where ngspice writes
``v(xdut.x1.n3)`` (a bare ``xdut.x1.n3`` is accepted too) and lower-cases every
name. Ties go to the device met first and to the first pair in the order
above, so that a result never moves between runs.

Running it
----------

In sign-off the measurement is the ``post`` step of the ``finger_steady``
bench, which ``signoff run`` starts after each ngspice run::

   python3 -m iris.measure.stress --netlist $SIGNOFF_NETLIST --deck benches/finger_steady.sp \
       --raw $SIGNOFF_DIR/finger_steady_op.raw

To run it by hand, we simulate the bench on the extracted finger with a
small deck of our own that includes the netlist and the bench and loads the
kit's typical models. These commands were run from the repository root with
ngspice 45 (one thread) on the netlist that ``make extracted`` wrote:

.. code-block:: console

   $ make extracted
   $ mkdir -p build/run-stress/finger
   $ cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/run-stress/finger/
   $ cat build/run-stress/finger/finger_steady_tt.cir
   finger_steady on the extracted clamp finger, typical models, vddio 3.3 V
   .lib cornerMOSlv.lib mos_tt
   .include ../../extracted/iris_clamp_finger.spice
   .include ../../../benches/finger_steady.sp
   $ (cd build/run-stress/finger && PDK=ihp-sg13g2 ngspice -b finger_steady_tt.cir)
   $ python3 -m iris.measure.stress --netlist build/extracted/iris_clamp_finger.spice \
         --deck benches/finger_steady.sp --raw build/run-stress/finger/finger_steady_op.raw
   max_pair_v = 1.100872
   worst pair: xdut.x28 ds 1.100872 V
   rated: 60 devices of sg13_lv_nmos

So at tt with vddio 3.3 V the worst device of the finger sees 1.10 V, a third
of the rail as designed. In the whole run that ``.ci/run`` made on a clean
clone of commit 01ed259, with the measurement as described here, the same
bench at ss with vddio 3.6 V gave ``max_pair_v = 1.200108`` on ``xdut.x28 ds``
and ``rated: 60 devices of sg13_lv_nmos``. The run at commit bd6d03c, before
N cards and clamp cells were rated, gave the same figure.

Only the first line has the ``name = number`` form that signoff reads, and
``--name`` changes its name. ``--all`` adds a line per device with its six
pairs. ``--models`` rates the given models in place of the default set, for
example ``--models sg13_hv_nmos sg13_hv_pmos`` for the hv reference clamp. A
model named there that is not in the table above is read as d g s b. The
same measurement is ``iris.measure.stress.measure(netlist, deck, raw,
models)`` in Python.

When it fails
-------------

The command exits with status 1, an ``error:`` line on stderr and no figure
when:

- the netlist, the deck or the rawfile is missing;
- an X card calls a subcircuit that neither the netlist nor the deck defines
  and that is not a device of the kit, for example a cell from a file that
  only the deck includes, or a kit standard cell;
- a card cannot be read (an element without its fields, a letter other than
  B, C, D, E, F, G, H, I, J, K, L, M, N, Q, R, S, T, V, W, X or Z, an
  unbalanced brace, a parameter without a value, an unknown dot command,
  ``.subckt`` without ``.ends``, a stray continuation line);
- a watched device does not have its number of nodes from the table above,
  or a subcircuit call has the wrong number of nodes;
- a terminal's node has no voltage in the rawfile;
- no watched device is found;
- the rawfile is binary, cut short or garbled, has a header line that ngspice
  does not write, or holds no operating point or more than one.

What it does not do
-------------------

Parameters are not evaluated, because no connection depends on them. The
deck's ``.include`` and ``.lib`` files are not read, so a call of a cell that
only such a file defines is an error. A device placed outside any
``.subckt`` in such a file is not seen at all, and the test
``test_device_at_top_level_of_included_file`` is kept as an expected failure
to show this. ``.if`` blocks and a ``.subckt`` defined inside another are
refused rather than guessed. A subcircuit defined in both files is taken from
the netlist, as signoff drops the deck's own copies of cells. This command
reads one operating point. A transient peak across a pair is read by the
transient form below, which the clamp's event benches use.

Comparison with a hand calculation
----------------------------------

The stack in ``tests/cases/stress_hand_stack.spice`` has three sg13_lv_nmos in
series from a 3.3 V rail to ground, each with its body tied to its own source.
Ideal sources hold the inner nodes at n2 = 2.3 V and n1 = 1.2 V. The gates
come from a divider of 2k, 6k, 1k and 2k ohm across the rail
(``tests/cases/stress_hand_tb.cir``), so by hand

- g3 = 3.3 V x 9/11 = 2.7 V,
- g2 = 3.3 V x 3/11 = 0.9 V,
- g1 = 3.3 V x 2/11 = 0.6 V.

The middle gate sits below its own source, so XM2 sees 2.3 - 0.9 = 1.4 V from
gate to drain, which is over the rating. The other pairs follow the same way.

=========  ========  =====  =====  =====  =====  =====  =====
device     figure    gs     gd     gb     ds     db     sb
=========  ========  =====  =====  =====  =====  =====  =====
xdut.xm3   hand      0.400  0.600  0.400  1.000  1.000  0.000
xdut.xm3   measured  0.400  0.600  0.400  1.000  1.000  0.000
xdut.xm2   hand      0.300  1.400  0.300  1.100  1.100  0.000
xdut.xm2   measured  0.300  1.400  0.300  1.100  1.100  0.000
xdut.xm1   hand      0.600  0.600  0.600  1.200  1.200  0.000
xdut.xm1   measured  0.600  0.600  0.600  1.200  1.200  0.000
=========  ========  =====  =====  =====  =====  =====  =====

By hand the worst pair is xdut.xm2 gd at 1.4 V, and the measurement reports
``max_pair_v = 1.400000`` and ``worst pair: xdut.xm2 gd 1.400000 V``. The
gates differ from the divider values by at most 23 nV, which is the gate
current through the divider. The measured figures came from these commands,
run from the repository root with ngspice 45 and the kit's typical models
(``cornerMOSlv.lib``, section ``mos_tt``):

.. code-block:: console

   $ mkdir -p build/run-stress/hand
   $ cp tests/cases/stress_hand_tb.cir tests/cases/stress_hand_stack.spice build/run-stress/hand/
   $ cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/run-stress/hand/
   $ (cd build/run-stress/hand && PDK=ihp-sg13g2 ngspice -b stress_hand_tb.cir)
   $ python3 -m iris.measure.stress --netlist tests/cases/stress_hand_stack.spice \
         --deck tests/cases/stress_hand_tb.cir \
         --raw build/run-stress/hand/stress_hand_op.raw --all

Note that ``PDK`` must be set to ``ihp-sg13g2`` for the run, because the kit's
``.spiceinit`` loads the PSP model from ``$PDK_ROOT/$PDK`` and our machines
set ``PDK`` to another kit. ``test_hand_calculation`` in
``tests/measure/test_stress.py`` repeats the run (one thread) and checks all
eighteen pairs and the worst one against the hand figures within 1 mV, which
catches a factor of two or a swapped pair. It fails, rather than skips, when
ngspice or the kit is missing.

Test cases
----------

The inputs are in ``tests/cases/stress_*``, and each one says in its first
line where it came from. A deck keeps its title line first and says it on the
second line. A rawfile keeps ngspice's ``Title:`` line first and says it in
an ``Origin:`` line right after it. Our reader accepts that line only there.
ngspice has no comment line in a rawfile, and its own ``load`` refuses these
files.

The netlists and decks were written by hand. The rawfiles of the nested, N
card, include, clamp, rating edge and worst-order cases, and the one with a
DC sweep in place of the operating point, were written by ngspice 45 from the
decks beside them, with only the ``Origin:`` line added. We reran each of
these decks and got every value back exactly.
``test_stored_rawfile_is_what_ngspice_writes`` reruns them all and compares
every value, currents down to 1 pA. The extractor-syntax rawfile (bare vector names) was written by
hand, and so were the cut rawfile and the one with a missing node, both edited
from the nested case's rawfile.

====================================  ========================================
case                                  what it shows
====================================  ========================================
stress_limit (over, under)            1.3201 V and 1.3199 V on XM1 db, beside
                                      1.3 V on another device
stress_order (a, b)                   gd largest on XA and sb largest on XB,
                                      with the larger of the two swapped
stress_nested                         two levels of cells, ports mapped, an
                                      inner net name used at two levels
stress_syntax                         continuations, inline comments, an M
                                      card, ``gnd``, ``.global``, kit calls,
                                      lines after ``.end``, an hv device
stress_ncard (a, b)                   an N card of the PSP model beside an X
                                      card, 2.4 V across one and 0.9 V across
                                      the other, then swapped, and the same
                                      N card naming ``sg13_lv_nmos``
stress_clamp (a, b)                   ``nmoscl_2`` beside an X card, 2.4 V
                                      across one and 1.0 V across the other,
                                      then swapped, with VSS at 0.2 V
stress_include                        a cell from a file that only the deck
                                      includes, with 2.4 V across its device,
                                      which must end in an error naming it
stress_bad_*                          a garbled line, a device with three
                                      nodes, a missing node, a DC plot in
                                      place of an operating point, a cut
                                      rawfile, a deck calling a missing cell
====================================  ========================================

Transient reading
-----------------

A rail event or a zap stresses the devices only for a short time, and while
the clamp conducts its own devices are driven hard on purpose. The transient
reading ``iris.measure.transient_stress`` finds the same thin-oxide devices as
the steady measurement and rates their six pairs at every point of a span of a
transient rawfile (binary or ASCII). It prints four figures.

=================  ==========================================================
figure             what it is
=================  ==========================================================
``gate_v``         largest judged gs, gd or gb pair
``other_v``        largest ds, db or sb pair of any device over the whole
                   span, conduction windows included
``window_gate_v``  largest gate pair of the conducting devices inside the
                   windows, reported but not judged
``above_us``       time in microseconds, outside the windows, during which
                   any pair of any device is above ``--level`` (1.32 V by
                   default)
=================  ==========================================================

A conduction window (``--window START END``, in seconds, repeatable) marks
the time in which the clamp is meant to conduct, and ``--conducting`` names
the devices that do. Inside the windows the gate pairs of those devices go to
``window_gate_v`` instead of ``gate_v``. Every other pair, and every pair of
the other devices, is judged at every instant. ``window_gate_v`` is printed
only when there is a window and a conducting device.

A selector is one or more clauses ``TERMINAL=PATTERN`` separated by spaces,
with the terminal one of d, g, s and b. The pattern is a shell-style pattern
(``*``, ``?``, ``[fc]``), case-insensitive, and it is matched against the
terminal's base net, which is the node name cut at its first ``__``. The
extractor names the pieces of one net ``f__label41xt5``, ``f__label41xt6`` and
so on, so ``--conducting "g=xdut.f"`` selects every device whose gate is on a
piece of ``xdut.f``, and ``"d=xdut.xf*_mid2 g=xdut.c"`` needs both clauses to
hold. A device that matches any selector conducts. A selector that matches
no device is an error, because a typo would otherwise exempt nothing without
a word.

The span is the whole rawfile unless ``--from`` or ``--to`` is given. The
rawfile's time must cover the span and every window, within 1e-9 of its own
time scale, and each window must lie inside the span. We take every waveform
as linear between the points that ngspice wrote. A maximum over a region
comes from the points inside it and from the values interpolated at its
edges, which are the span ends and the window edges. An edge belongs to both
sides, so a gate peak just inside a window still leaves the value at the
window's edge in ``gate_v``. The time above the level is found on the
envelope (the largest pair of any device at each point), with crossings
interpolated linearly. Between two points each pair is the absolute value of
a straight line, so the true envelope never lies above that interpolation and
the time is not underestimated. Ties go to the first device, then the first
pair in the order gs, gd, gb, ds, db, sb, then the earliest time.

Every terminal's node must be in the rawfile. A bench that saves only some
vectors can write ``.save v(NODE)`` for each name that
``terminal_nodes(deck, netlist)`` returns. A missing node, a missing,
empty, cut or garbled rawfile, one without a transient plot, a time that does
not increase, a NaN, a region that is not covered and a bad selector all end
the command with one ``error:`` line and status 1.

The deck ``tests/cases/tstress_hand_tb.cir`` holds every terminal of an
sg13_lv_nmos (XA) and an sg13_lv_pmos (XB) with PWL sources. XA's gate is a
1.6 V triangle peaking at 5 ns and XB's source a triangle from 0.6 V to 2.0 V
at 12 ns, so by hand XA gs is above 1.32 V for 1.05 ns around 5 ns and XB ds
for 1.942857 ns up to 12.971429 ns. With a window from 4 ns to 6.5 ns on XA's
gate, its judged gate pair is the 1.066667 V at the window's start. These
commands were run from the repository root with ngspice 45:

.. code-block:: console

   $ mkdir -p build/run-tstress/hand
   $ cp tests/cases/tstress_hand_tb.cir tests/cases/tstress_hand.spice build/run-tstress/hand/
   $ cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/run-tstress/hand/
   $ (cd build/run-tstress/hand && PDK=ihp-sg13g2 ngspice -b tstress_hand_tb.cir)
   $ python3 -m iris.measure.transient_stress --netlist tests/cases/tstress_hand.spice \
         --deck tests/cases/tstress_hand_tb.cir --raw build/run-tstress/hand/tstress_hand.raw \
         --window 4e-9 6.5e-9 --conducting g=ag --name hand
   hand_gate_v = 1.066667
   hand_other_v = 2.000000
   hand_window_gate_v = 1.600000
   hand_above_us = 0.001943
   gate pair: xdut.xa gs 1.066667 V at 4e-09 s
   other pair: xdut.xb ds 2.000000 V at 1.2e-08 s
   window gate pair: xdut.xa gs 1.600000 V at 5e-09 s
   last above 1.32 V: 1.29714e-08 s
   rated: 2 devices, 226 points

Without the window the same run gives ``gate_v = 1.600000`` on XA gs at
5 ns and ``above_us = 0.002993``, the 2.992857 ns of both triangles. A line
``still above 1.32 V at the end of the span`` is added when the envelope ends
above the level, and ``never above`` replaces the ``last above`` line when it
never gets there. Note that ``above_us`` is rounded to 1 ps, so a time
above of a few picoseconds shows properly only in ``measure_transient``,
which returns seconds.

``tests/measure/test_transient_stress.py`` repeats the hand run in both forms
and checks every figure within 1 % and every time within one 0.1 ns step. It
also runs ``tstress_steady_tb.cir``, which writes an operating point and then
a transient from the same sources, and checks that the reading over the first
femtosecond gives the steady measurement's worst device, pair and voltage
within 1 µV. The other inputs were written by hand on the two devices of
``tstress_cell.spice``, whose nets carry extractor suffixes.

============================  ================================================
case                          what it shows
============================  ================================================
tstress_level (over, under)   XA ds at 1.3201 V and 1.3199 V at one point,
                              beside 1.3 V on XB
tstress_order (a, b)          XA worst in gate and window gate, XB worst in
                              the other pairs, then the two swapped
tstress_window                a 1.8 V gate peak between points 10 ps away,
                              for windows that start just before or just
                              after it
tstress_hand, tstress_steady  ngspice runs with the kit's models, against
                              hand figures and against the steady reading
============================  ================================================
