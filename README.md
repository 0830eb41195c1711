# iris-pad

A tiled differential I/O macro for IHP SG13G2 test chips. It drops into a pad ring of the kit's
sg13g2_io cells and brings a 3.3 V power-rail ESD clamp made only of thin-oxide devices, a 1.2 V
current-mode TX lane, an RX lane, termination, bias, spacer and corner tiles. Every layout is
drawn by our own generators in Python on klayout.db, with the kit's PCells for devices.

## On a fresh machine

    make          # builds every view into build/: GDS, LEF, template, extracted netlists
    make test     # unit tests, then signoff run signoff/iris.toml

`.ci/run` installs what both need and calls `make test`. It prints `signoff/pending` and the
time each step took.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | sign-off of the library: DRC, LVS, extraction, LEF, originality, benches over corners |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices (SG13_dev PCells), rules, models, I/O LEF |
| KLayout with its Python module | layout generators and the LEF writer |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| ngspice 45 | benches, one thread a run |
| Python 3.11 with pytest, pdftotext (poppler-utils) | own tools and their tests, the template reader |

## Sign-off

`signoff run signoff/iris.toml` is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed on
`signoff/pending`, which also names every row, cell and fault of the specification that is not
built yet. `signoff/iris.limits.toml` is the specification's part and is locked: it must stay
equal to the project's locked copy, which `signoff run` compares itself.

## Layout of the repository

| folder | content |
|---|---|
| `iris/` | generators, PCell library, template reader, LEF writer, overstress measurement |
| `cells/` | schematics (`CELL.spice`), written by hand |
| `lef/` | LEF abstracts, generated from the layouts and committed |
| `benches/` | ngspice testbenches; each prints `name = number` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design documents and the design review table |
| `tests/` | unit tests; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files taken from elsewhere |

GDS, extracted netlists, waveforms and sign-off reports stay in `build/` and are never committed.
After a change to a generator, `make views` copies the rebuilt LEF and template over the
committed ones, and `signoff run` checks that they are equal.
