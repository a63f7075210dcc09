# pigwide LNA
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
BENCH ?= function
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sim function test signoff plots crossings clean

all: tables test signoff

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) scripts/tables.py --out build/tables

# one bench at one corner while designing
sim: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

function: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml function --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

# doc/curves_tt.png, committed with this generator
plots: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml ac --corner tt
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml noise --corner tt
	$(PYTHON) scripts/plot_curves.py

# short benches at the crossings of the specification's ranges, outside CI
crossings: setup
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) scripts/crossings.py

clean:
	rm -rf build
