Overstress measurement
======================

Our clamp puts thin-oxide devices (sg13_lv_nmos and sg13_lv_pmos, rated for
1.2 V) on the 3.3 V rail. They sit in stacks, and each one is in a well tied
to its own source, so that no single device should see more than about a
third of the rail. The specification holds every terminal pair of every
sg13_lv device to 1.32 V. The overstress measurement checks that claim on the
simulated circuit: it takes the operating point from ngspice and reports the
largest voltage across any terminal pair of any sg13_lv device, with the
device and the pair named.

The six pairs are gs, gd, gb, ds, db and sb, taken as absolute values. The
measurement does not judge the figure. ``signoff run`` compares it with the
1.32 V of the spec rows ``clamp_overstress`` and ``clamp_overstress_hi``.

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
              instantiate the cells (``xdut rail g1 g2 g3 0 iris_clamp_finger``)
rawfile       the ASCII rawfile that ngspice writes after ``op`` with
              ``set filetype=ascii`` and ``write FILE``
============  ===============================================================

Starting from the deck's top level, every X card is expanded through the
subcircuits of the netlist (and of the deck, if it defines any), to any depth.
Ports take the caller's nets, and inner nets get the instance path as ngspice
names them, so net ``n3`` of ``x1`` inside ``xdut`` is ``xdut.x1.n3``.
Nodes ``0`` and ``gnd`` are ground everywhere, and nets named in ``.global``
keep their own name. The expansion stops at a call of a watched model
(sg13_lv_nmos or sg13_lv_pmos by default), whose four nodes are read in the
kit's order d g s b. M cards that name a watched model (``M1 d g s b
sg13_lv_pmos``) count as well. The device is named by its path, for example
``xdut.x1.xm1``.

Each terminal's voltage is then looked up in the rawfile, where ngspice writes
``v(xdut.x1.n3)`` (a bare ``xdut.x1.n3`` is accepted too) and lower-cases every
name. Ties go to the device met first in the netlist and to the first pair in
the order above, so that a result never moves between runs.

Running it
----------

.. code-block:: console

   $ python3 -m iris.measure.stress --netlist $SIGNOFF_NETLIST --deck benches/finger_steady.sp \
         --raw $SIGNOFF_DIR/finger_steady_op.raw
   max_pair_v = 1.200108
   worst pair: xdut.x28 ds 1.200108 V
   rated: 60 devices of sg13_lv_nmos sg13_lv_pmos

This is the ``post`` step of the ``finger_steady`` bench, which ``signoff run`` starts after
each ngspice run. The lines above are its output at ss with vddio at 3.6 V, in the whole run
that ``.ci/run`` made on a clean clone of commit bd6d03c. Only the first line has the
``name = number`` form that signoff reads, and ``--name`` changes its name.
``--all`` adds a line per device with its six pairs. ``--models sg13_hv_nmos
sg13_hv_pmos`` rates another set of models in place of the default, which is
how the hv reference clamp will be rated. The same measurement is
``iris.measure.stress.measure(netlist, deck, raw, models)`` in Python.

The command exits with status 1, an ``error:`` line on stderr and no figure
when:

- the netlist, the deck or the rawfile is missing;
- a line cannot be read (an element without its fields, an unbalanced brace,
  a parameter without a value, an unknown dot command, ``.subckt`` without
  ``.ends``, a stray continuation line);
- a watched device does not have exactly four nodes, or a subcircuit call has
  the wrong number of nodes;
- a terminal's node has no voltage in the rawfile;
- no watched device is found under the deck's instances;
- the rawfile is binary, cut short or garbled, or holds no operating point, or
  holds more than one.

Calls of subcircuits that neither file defines, such as the kit's ``rsil`` or
``dantenna``, are taken as leaves and listed in a ``note:`` on stderr. A cell
missing from the netlist therefore shows up as a note, and as a failure when
it leaves no watched device at all.

What it does not do
-------------------

Parameters are not evaluated, because no connection depends on them. Elements
placed outside any ``.subckt`` in the netlist are not rated, because the deck
does not instantiate them. ``.if`` blocks and a ``.subckt`` defined inside
another are refused rather than guessed. A subcircuit defined in both files is
taken from the netlist, as signoff drops the deck's own copies of cells. The
measurement reads one operating point. A transient peak across a pair is not
covered, and the ramp bench has its own figures.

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
gates differ from the divider values by at most 25 nV, which is the gate
current through the divider. The figures came from these commands, run from
the repository root with ngspice 45 and the kit's typical models
(``cornerMOSlv.lib``, section ``mos_tt``):

.. code-block:: console

   $ mkdir -p build/overstress
   $ cp tests/cases/stress_hand_tb.cir tests/cases/stress_hand_stack.spice build/overstress/
   $ cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/overstress/
   $ (cd build/overstress && PDK=ihp-sg13g2 ngspice -b stress_hand_tb.cir)
   $ python3 -m iris.measure.stress --netlist tests/cases/stress_hand_stack.spice \
         --deck tests/cases/stress_hand_tb.cir \
         --raw build/overstress/stress_hand_op.raw --all

Note that ``PDK`` must be set to ``ihp-sg13g2`` for the run, because the kit's
``.spiceinit`` loads the PSP model from ``$PDK_ROOT/$PDK`` and our machines
set ``PDK`` to another kit. ``test_hand_calculation`` in
``tests/test_stress.py`` repeats the run (one thread) and checks all eighteen
pairs and the worst one against the hand figures within 1 mV, which catches a
factor of two or a swapped pair. It fails, rather than skips, when ngspice or
the kit is missing.

Test cases
----------

The inputs are in ``tests/cases/stress_*``. The rawfiles of the nested, rating
edge and worst-order cases were written by ngspice 45 from the decks beside
them, and ``test_stored_rawfile_is_what_ngspice_writes`` reruns the nested deck
to check that ngspice still writes the same vectors. The extractor-syntax
rawfile (bare vector names) and the broken inputs were written by hand, the
broken ones from the nested case.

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
stress_bad_*                          a garbled line, a device with three
                                      nodes, a missing node, a DC plot in
                                      place of an operating point, a cut
                                      rawfile, a deck calling a missing cell
====================================  ========================================
