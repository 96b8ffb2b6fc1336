VENV := .venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup layout extracted model channel check test signoff crossed spread tot-curve sensor-range datasheet gmid decks clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# LAYOUT
# Every leaf cell is drawn; KLayout makes each PCell, gdstk places and wires them.
DRAWN := rgc aux_amp bias mirror pedestal tia_timing restorer tia_energy comparator_t comparator_e
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

# The GDS stays after its extraction, for DRC, LVS and the layout plot.
.SECONDARY: $(LAYOUTS)

# Cells are drawn and extracted on every core, since each PCell is a KLayout process of its own.
JOBS := $(shell nproc)

layout:
	$(MAKE) -j$(JOBS) $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit.py layout/pcell_klayout.py | setup
	$(PYTHON) layout/$*.py

# Magic's extraction through the sign-off's LVS match, its fingers gathered into the schematic's
# instances; the channel benches simulate these netlists. A cell is extracted again only when its
# layout or schematic changed, so a fault's build remakes the cell it edits.
extracted:
	$(MAKE) -j$(JOBS) $(MERGED)

build/merged/%.spice: build/layout/%.gds cells/%.spice layout/extract.toml layout/fingers.py | setup
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/fingers.py $*

# MODEL
# The channel's Verilog-A model, which the model bench fits and compares with the transistors.
model: build/model/kiesipm.osdi

build/model/kiesipm.osdi: model/kiesipm.va
	mkdir -p build/model
	openvaf $< -o $@

# MAIN JOB
channel: setup extracted
	signoff sim signoff/kiesipm.toml channel --corner tt
	$(PYTHON) doc/plots/channel.py build/signoff/kiesipm.sim.channel/spec/channel/tt build/channel.png

# CHECKS
check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extracted model
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSED CORNERS
# Outside CI: one short bench of each block at the crossings of the specification's ranges.
crossed: setup extracted
	$(PYTHON) design/crossed/run.py

spread: setup extracted
	$(PYTHON) design/restorer/offset.py

# MODEL RECORDS
# Outside CI: the model's ToT curve, fine-step INL and dead time at each corner, fitted there.
tot-curve: setup extracted model
	$(PYTHON) design/model/tot_curve.py

# Outside CI: the regulation loop's phase margin against sensor capacitance at each corner.
sensor-range: setup extracted
	$(PYTHON) design/input/sensor_range.py

# DATASHEET
# The table of figures and the plots, from the sign-off run in build/signoff; RUN names that run.
RUN ?= signoff run of the working tree
datasheet: setup layout
	$(PYTHON) doc/figures.py build/signoff "$(RUN)"
	$(PYTHON) doc/plots/zin.py build/signoff/kiesipm doc/zin.png
	$(PYTHON) doc/plots/inl.py build/signoff/kiesipm doc/inl.png
	$(PYTHON) doc/plots/timing.py build/signoff/kiesipm doc/timing.png
	$(PYTHON) doc/plots/tot.py doc/tot-curve.csv doc/tot.png
	$(PYTHON) doc/plots/layout.py doc/layout.png

# GENERATED FILES
gmid: setup
	$(PYTHON) design/gmid.py

decks:
	python3 benches/sequence.py

clean:
	rm -rf build
