# Mosprism build and run targets

SIGNOFF ?= signoff
CONFIG := signoff/mosprism.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typ
DRAWN := lna_amp lna_feedback mixer trim_dac comparator buffer

.PHONY: all setup rtl tables typ corners crossed mismatch curves layout latchup pex model settle-wait test logic wake-compare linearity clean

all: rtl

# Python packages of the scripts and tests
build/setup.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet pytest numpy matplotlib
	touch $@

setup: build/setup.stamp

# offset search for ngspice co-simulation
# Verilator's model restarts cleanly on ngspice's reset, which Icarus does not, so benches that
# sweep the LO in one deck use it. vlnggen names its output after a .v file, and finds none here.
build/rtl/offset_search.so: rtl/offset_search.sv rtl/offset_search_cosim.sv
	rm -rf build/rtl/_obj_dir build/rtl/.so
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/offset_search_cosim.sv ../../rtl/offset_search.sv
	mv build/rtl/.so $@

rtl: build/rtl/offset_search.so

# gm/ID and fT against current from the kit
tables: setup
	$(PYTHON) -m scripts.tables

# wake-up, calibration and conversion at one corner, with a plot
typ: setup rtl layout
	$(PYTHON) scripts/follow.py --match '^LO ' build/signoff/mosprism.sim.chain/spec -- \
		$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)
	$(PYTHON) scripts/plot_chain.py build/signoff/mosprism.sim.chain/spec/chain/$(CORNER) doc/plots/chain_$(CORNER).png

# every bench at every corner, with mismatch, as sign-off runs it
corners: rtl layout
	$(SIGNOFF) run $(CONFIG)

# crossed corners, outside CI
crossed: rtl layout
	bash scripts/crossed.sh

# cheaper wake-up setting against its reference, with the slow and fast samples of sign-off
wake-compare: rtl layout
	$(SIGNOFF) sim scripts/wake_reference.toml wake wake_reference --corner slow --samples 10 -j 4 --out build/wake_compare/slow
	$(SIGNOFF) sim scripts/wake_reference.toml wake wake_reference --corner fast --samples 2 -j 4 --out build/wake_compare/fast

# wake-up calibration at fast with mismatch, outside CI
mismatch: rtl layout
	$(SIGNOFF) sim scripts/mismatch.toml wake comparator_offset_macro --corner fast --samples 10 -j 2 --out build/mismatch; \
		status=$$?; cat build/mismatch/spec/table.md; exit $$status

# datasheet curves at one corner
curves: setup layout
	$(PYTHON) scripts/follow.py --match '^LO ' build/curves/spec -- \
		$(SIGNOFF) sim $(CONFIG) sparam noise conv --corner $(CORNER) -j 2 --out build/curves
	$(PYTHON) -m scripts.plot_curves build/curves/spec $(CORNER) doc/plots

# drawn leaves, with a picture of each
# Each script runs on the Python that carries the klayout module.
build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) layout/$*.py

layout: $(DRAWN:%=build/gds/%.gds)

# every part of N+Activ within LU.b's 20 um of a substrate tie, in each drawn leaf
latchup: layout
	$(PYTHON_EXE) scripts/latchup.py $(DRAWN:%=build/gds/%.gds)

# DRC, LVS and the extracted blocks' own rows
pex: layout
	$(SIGNOFF) run signoff/lna.toml
	$(SIGNOFF) run signoff/mixer.toml
	$(SIGNOFF) run signoff/trim_dac.toml
	$(SIGNOFF) run signoff/comparator.toml
	$(SIGNOFF) run signoff/buffer.toml

# receiver model against the transistors at one corner, with its plots
model: setup layout
	$(PYTHON) scripts/follow.py build/model/spec -- \
		$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model
	$(PYTHON) -m scripts.plot_model build/model/spec/model/$(CORNER) doc/plots --corner $(CORNER)

# compression sweep at every corner and at the high-rail crossing, with the datasheet plot
linearity: setup layout
	$(SIGNOFF) sim scripts/linearity.toml linearity_fine --corner typ,slow,fast -j 2 --out build/linearity/corners
	$(SIGNOFF) sim scripts/linearity.toml linearity_fine --corner slow --at vdd=2.75 --out build/linearity/high_rail
	$(PYTHON) scripts/plot_linearity.py build/linearity doc/plots/linearity.png

# output offset settling on wake-up at slow, for the search's settle wait
settle-wait: layout
	$(SIGNOFF) sim scripts/settle_wait.toml offset_settle --corner slow --samples 10 -j 2 --out build/settle_wait

test: setup rtl logic layout
	$(PYTHON) -m pytest -q tests

logic:
	bash scripts/logic_bench.sh

clean:
	rm -rf build
