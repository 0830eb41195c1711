# iris-pad

A tiled differential I/O macro for IHP SG13G2 test chips. It drops into a pad ring of the kit's
sg13g2_io cells and brings a 3.3 V power-rail ESD clamp made only of thin-oxide devices, a 1.2 V
current-mode TX lane, an RX lane, termination, bias, spacer and corner tiles. Every layout is
drawn by our own generators in Python on klayout.db, with the kit's PCells for devices.

Today the library holds the lv power-rail clamp: the clamp finger `iris_clamp_finger` (three
sg13_lv_nmos in series, each in its own isolated PWell), its detection circuit `iris_clamp_det`,
and the 80 x 180 um clamp tile `iris_clamp_lv` that holds one detection circuit and 16 fingers
under the pad ring's rails. The lane cells so far are the TX driver `iris_tx`, a 4 mA
current-steering driver with thick-oxide cascodes on its pads, the receiver `iris_rx`, which turns
the 200 mV pair back into CMOS, and the rsil termination `iris_term`. The driver and the receiver
have Verilog and Liberty views at tt and ss. Every other cell of the plan is listed as not built
on `signoff/pending`.

## On a fresh machine

    make          # builds every view into build/: GDS, LEF, template, extracted netlists
    make test     # unit tests, the tap-policy check, then signoff run signoff/iris.toml

`PDK_ROOT` must name the folder that holds `ihp-sg13g2` (the kit is then
`$PDK_ROOT/ihp-sg13g2`). Without it every command stops with one line that says so.
`.ci/run` installs what both commands need, checks for the tools below and calls `make test`. It
prints `signoff/pending` and the time each step took.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | sign-off of the library: DRC, LVS, extraction, LEF, originality, benches over corners |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices (SG13_dev PCells), rules, models, I/O LEF |
| KLayout with its Python module | layout generators, the LEF writer and the tap-policy check |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| ngspice 45 | benches, one thread a run |
| Icarus Verilog (`iverilog`, `vvp`) | runs the Verilog models in the tests |
| OpenROAD | a LEF test reads our abstracts with it |
| Python 3.11 with pytest, spicelib, liberty-parser and numpy, pdftotext (poppler-utils) | own tools and their tests, rawfiles, reading our Liberty back, the template reader |

## Sign-off

`signoff run signoff/iris.toml` is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed on
`signoff/pending`, which also names every row, cell and fault of the specification that is not
built yet.

`signoff/iris.limits.toml` is the specification's part and is locked. `signoff run` (and
`signoff lock` alone) compares it with the locked copy in `../shared/lock`, beside the
repository, as it is in CI. A plain clone somewhere else has no `../shared`, so the lock check
reports N/A there: nothing was compared, which is not a pass.

## Layout of the repository

| folder | content |
|---|---|
| `iris/` | the technology side: template and its reader, layer table, kit paths, PCell library, SPICE and LEF readers, `build` (GDS of every cell) |
| `iris/cells/` | one generator a cell (`clamp_finger.py` makes `iris_clamp_finger`); `iris/cells/__init__.py` is the one cell registry |
| `iris/measure/` | our measurements and checks: overstress (`stress`), the same over a transient (`transient_stress`), the clamp's rail events (`events`), clamp gate drive over a ramp (`ramp`), tap policy (`taps`), the kit's clamp on our benches (`kit_clamp`), swing, energy, tail current and delay of the TX bench (`tx`), sensitivity, delay and current of the RX bench (`rx`) |
| `iris/views/` | view writers: LEF (`python3 -m iris.views lef`) and the Liberty characteriser (`python3 -m iris.views liberty`) |
| `cells/` | schematics (`CELL.spice`) and Verilog models (`CELL.v`), written by hand |
| `lef/` | LEF abstracts, generated from the layouts and committed |
| `lib/` | Liberty libraries at tt and ss, characterised with ngspice on the extracted netlists, generated and committed |
| `benches/` | ngspice testbenches; each prints `name = number` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design documents and the design review table |
| `tests/` | unit tests, mirroring the package; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files taken from elsewhere, `tests/faults/` planted faults |

`python3 -m iris.build --list` prints the registered cells, and the Makefile builds those. A test
fails when `signoff/iris.toml` lists other cells.

GDS, extracted netlists, waveforms and sign-off reports stay in `build/` and are never committed.
After a change to a generator or a schematic, `make views` copies the rebuilt LEF, Liberty and
template over the committed ones, and `signoff run` checks that they are equal. `make` builds the
Liberty files from the extracted netlists, which takes about three minutes.

`make tx-bench` and `make rx-bench` run the TX and RX benches with plain ngspice on the extracted
driver and receiver at tt and ss, outside the sign-off, and print their figures.

`make events` runs the clamp's rail events (recovery, HBM, cold, glitch, power-down, step and
fast power-ups) on the extracted tile at tt and ss, as the sign-off's events bench does, and
prints each case's figures, points and run time.

`make kit-clamp` runs the kit's own power clamp (sg13g2_IOPadIOVdd, from the kit's SPICE) on our
steady, ramp and power-up stimuli at tt and ss, as a reference for the clamp document. It is not
part of `make test`.
