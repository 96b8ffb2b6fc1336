VENV := .venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup channel check test signoff gmid decks clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# MAIN JOB
channel: setup
	signoff sim signoff/kiesipm.toml channel --corner tt
	$(PYTHON) doc/plots/channel.py build/signoff/kiesipm.sim.channel/spec/channel/tt build/channel.png

# CHECKS
check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# GENERATED FILES
gmid: setup
	$(PYTHON) design/gmid.py

decks:
	python3 benches/sequence.py

clean:
	rm -rf build
