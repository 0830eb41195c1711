# iris-pad: views into build/, tests and sign-off

PYTHON ?= python3
CELLS := $(shell $(PYTHON) -m iris.build --list)
ifeq ($(strip $(CELLS)),)
$(error no cell list: $(PYTHON) -m iris.build --list printed none)
endif

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := build/lib/iris_tt.lib build/lib/iris_ss.lib

.PHONY: all gds lef extracted template lib views test unit taps signoff kit-clamp events tx-bench rx-bench clean

all: gds lef template extracted lib

gds: $(GDS)
lef: $(LEF)
extracted: $(EXTRACTED)
template: build/template.toml
lib: $(LIB)

build/gds/%.gds: iris/*.py iris/cells/*.py iris/template.toml
	$(PYTHON) -m iris.build --out build/gds $*

build/lef/%.lef: build/gds/%.gds iris/*.py iris/views/*.py
	$(PYTHON) -m iris.views lef $* --out build/lef --gds build/gds

build/template.toml: iris/template.py iris/lef.py iris/layers.py
	@mkdir -p build
	$(PYTHON) -m iris.template --out $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/iris.toml
	signoff extract signoff/iris.toml $*

# one ngspice run at a time each, so make -j2 runs two in all
LOGIC_CELLS := iris_tx iris_rx
build/lib/iris_%.lib: $(LOGIC_CELLS:%=build/extracted/%.spice) $(LOGIC_CELLS:%=build/gds/%.gds) iris/views/*.py iris/kit.py iris/spice.py signoff/iris.limits.toml
	$(PYTHON) -m iris.views liberty $(LOGIC_CELLS:%=--netlist build/extracted/%.spice) --corner $* --jobs 1 --out $@

# copy rebuilt LEF, Liberty and template over the committed ones
views: lef template lib
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp build/template.toml iris/template.toml

test: unit taps signoff

# the receiver's model tests read its extracted netlist
unit: build/extracted/iris_rx.spice
	$(PYTHON) -m pytest -q tests

# every tie strip a whole kit ptap1 or ntap1
taps: gds
	$(PYTHON) -m iris.measure.taps $(GDS)

signoff: all
	signoff run signoff/iris.toml

# the kit's own power clamp on our clamp benches, a reference for doc/clamp.rst
kit-clamp:
	$(PYTHON) -m iris.measure.kit_clamp --corner tt --out build/kit_clamp/tt
	$(PYTHON) -m iris.measure.kit_clamp --corner ss --out build/kit_clamp/ss

# the clamp's rail events with plain ngspice on the extracted tile, as the sign-off runs them
events: build/extracted/iris_clamp_lv.spice
	$(PYTHON) -m iris.measure.events --netlist $< --corner tt --out build/events/tt
	$(PYTHON) -m iris.measure.events --netlist $< --corner ss --out build/events/ss

# the tx bench with plain ngspice on the extracted cell
tx-bench: build/extracted/iris_tx.spice
	$(PYTHON) -m iris.measure.tx --corner tt --out build/tx/tt --netlist $<
	$(PYTHON) -m iris.measure.tx --corner ss --out build/tx/ss --netlist $<

# the rx bench with plain ngspice on the extracted receiver
rx-bench: build/extracted/iris_rx.spice
	$(PYTHON) -m iris.measure.rx --corner tt --out build/rx/tt --netlist $<
	$(PYTHON) -m iris.measure.rx --corner ss --out build/rx/ss --netlist $<

clean:
	rm -rf build
