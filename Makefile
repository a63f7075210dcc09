# pigwide LNA
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
BENCH ?= function
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: all setup tables sim op function test signoff plots crossings layout layout-plot clean

all: tables layout test signoff

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) scripts/tables.py --out build/tables

# one bench at one corner while designing
sim: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

# operating point of the schematic, with device currents, gm and headroom
op: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim bench/design.toml op --corner $(CORNER) --schematic

function: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml function --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

# doc/curves_tt.png, committed with this generator
plots: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml ac --corner tt --samples 0
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml noise --corner tt --samples 0
	$(PYTHON) scripts/plot_curves.py

# short benches at the crossings of the specification's ranges, outside CI
crossings: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) scripts/crossings.py

# build/gds/lna_core.gds, drawn by the kit's generators; a failed script leaves no GDS
layout:
	rm -f build/gds/lna_core.gds
	$(MAGIC) layout/lna_core.tcl </dev/null
	test -s build/gds/lna_core.gds

# doc/layout_core.png, committed with this generator
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/lna_core.gds doc/layout_core.png 900

clean:
	rm -rf build
