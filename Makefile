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

.PHONY: all setup tables sim op function test signoff plots datasheet crossings layout layout-plot clean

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

# The whole LNA's benches fill the cores, and the drawn cells' own runs, mostly single-threaded
# DRC, LVS and extraction, go beside them. Each log is printed whole once all have ended.
SIGNOFF_LOGS := build/signoff-logs
signoff: setup layout
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat $(SIGNOFF_LOGS)/$$name.log; \
	  test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# doc/gain_nf_corners.png, doc/s11_corners.png, doc/supply_corners.png, doc/gain_step_corners.png,
# doc/model_balance.png and doc/model_boost.png,
# committed with this generator. A missed row also ends signoff sim with 1, so the plot scripts
# judge each run by its own files.
PLOT_CORNERS := tt slow_hot slow_cold fast_cold fast_hot
plots: setup layout
	mkdir -p build/plots
	for corner in $(PLOT_CORNERS); do \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml ac noise sparam supply ac_low noise_low --corner $$corner \
	    --samples 0 -j 2 --out build/plots/$$corner 2>&1 | tee build/plots/$$corner.log; \
	done
	$(PYTHON) scripts/plot_curves.py --runs build/plots
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml model --corner tt \
	  --samples 0 --out build/plots/model 2>&1 | tee build/plots/model.log
	$(PYTHON) scripts/plot_model.py

# doc/datasheet_rows.rst and doc/datasheet_pad.rst from the last make signoff, committed with this generator
datasheet: setup
	$(PYTHON) scripts/datasheet.py

# short benches at the crossings of the specification's ranges, outside CI; doc/crossings.rst,
# committed with this generator
crossings: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) scripts/crossings.py

# doc/linearity.rst, IIP3 and P1dB over corners and tones, outside CI
.PHONY: sweeps
sweeps: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) scripts/sweeps.py

# build/gds: the core and the bias block drawn by the kit's generators, then the top cell from
# both; a failed script leaves no GDS
layout:
	rm -f build/gds/lna_core.gds build/gds/lna_bias.gds build/gds/lna.gds
	mkdir -p build/gds
	$(MAGIC) layout/lna_core.tcl </dev/null
	test -s build/gds/lna_core.gds
	$(MAGIC) layout/lna_bias.tcl </dev/null
	test -s build/gds/lna_bias.gds
	$(MAGIC) layout/lna.tcl </dev/null
	test -s build/gds/lna.gds

# doc/layout_lna.png and doc/layout_core.png, committed with this generator
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/lna.gds doc/layout_lna.png 900
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/lna_core.gds doc/layout_core.png 900

clean:
	rm -rf build
