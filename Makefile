VENV := .venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup layout extracted channel check test signoff crossed spread gmid decks clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# LAYOUT
# The drawn core; KLayout makes each PCell, gdstk places and wires them.
DRAWN := rgc aux_amp mirror
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit.py layout/pcell_klayout.py | setup
	$(PYTHON) layout/$*.py

# Magic's extraction through the sign-off's LVS match, its fingers gathered into the schematic's
# instances; the channel benches simulate these netlists for the drawn cells.
extracted: layout
	signoff extract layout/extract.toml $(DRAWN)
	$(PYTHON) layout/fingers.py $(DRAWN)

# MAIN JOB
channel: setup extracted
	signoff sim signoff/kiesipm.toml channel --corner tt
	$(PYTHON) doc/plots/channel.py build/signoff/kiesipm.sim.channel/spec/channel/tt build/channel.png

# CHECKS
check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSED CORNERS
# Outside CI: one short bench of each block at the crossings of the specification's ranges.
crossed: setup extracted
	$(PYTHON) design/crossed/run.py

spread: setup extracted
	$(PYTHON) design/restorer/offset.py

# GENERATED FILES
gmid: setup
	$(PYTHON) design/gmid.py

decks:
	python3 benches/sequence.py

clean:
	rm -rf build
