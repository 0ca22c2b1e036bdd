# ======================================================================
# Makefile   SNOLA simulation, tests and sign-off
# ======================================================================

PYTHON  ?= python3
VENV    := .venv
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCHES := sp noise p1db power startup func imb loops model
CORNERS_ALL := tt slow_hot slow_cold fast_cold fast_hot
CROSSED     := slow_cold_high fast_hot_low hbt_slow_passive_fast hbt_fast_passive_slow
CROSSED_BENCHES := sp noise power startup loops
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COMMIT  := $(shell git describe --always --dirty 2>/dev/null || echo unversioned)
RUN      ?= build/signoff/snola
RUN_NAME ?= signoff run of $(COMMIT)
VIEWS    := build/views
VIEW_JOBS ?= 5
RECORDS  := build/records

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: setup sim corners crossed schematic datasheet test gds check plots plot-gain views records lock clean

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Every bench at the typical corner
# ----------------------------------------------------------------------
sim: setup
	@set -e; for bench in $(BENCHES); do \
	  signoff sim signoff/snola.toml $$bench --corner tt; \
	done

# ----------------------------------------------------------------------
# Bias at every corner, for the datasheet
# ----------------------------------------------------------------------
# signoff runs the power testbench at tt alone, because the power row is
# stated there, so the bias table at the other corners is made here.
corners: setup
	@set -e; for corner in $(CORNERS_ALL); do \
	  signoff sim signoff/snola.toml power --corner $$corner; \
	  mkdir -p build/corners/$$corner; \
	  cp build/signoff/snola.sim.power/spec/power/$$corner/run.log build/corners/$$corner/power.log; \
	done
	PYTHONPATH=. $(VENV)/bin/python doc/datasheet.py bias build/corners

# ----------------------------------------------------------------------
# The same rows on the schematic core, for the datasheet
# ----------------------------------------------------------------------
# Every corner of the RF benches with the core's schematic in place of
# its extraction, and no wire load. Missed rows do not stop the run.
schematic: setup
	-signoff sim signoff/snola.toml sp noise func p1db --schematic --out build/schematic
	PYTHONPATH=. $(VENV)/bin/python doc/datasheet.py compare build/signoff/snola/spec/values.csv \
	  build/schematic/spec/values.csv

# ----------------------------------------------------------------------
# Datasheet and README table from a sign-off run
# ----------------------------------------------------------------------
# RUN is the folder of signoff run signoff/snola.toml and RUN_NAME names
# it in the text. CORE adds the run of signoff/snola_core.toml, and
# SCHEMATIC and CORNERS the make schematic and make corners runs.
datasheet: setup
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || \
	  { echo "usage: make datasheet RUN=folder RUN_NAME=name [CORE=folder] [SCHEMATIC=folder] [CORNERS=folder]" >&2; exit 2; }
	PYTHONPATH=. $(VENV)/bin/python doc/datasheet.py sheet "$(RUN)" "$(RUN_NAME)" \
	  $(if $(CORE),--core "$(CORE)") $(if $(SCHEMATIC),--schematic "$(SCHEMATIC)") \
	  $(if $(CORNERS),--corners "$(CORNERS)")

# ----------------------------------------------------------------------
# Short benches at the crossed corners, outside CI
# ----------------------------------------------------------------------
# Every bench runs even after a missed row, and the target fails at the end.
crossed: setup
	@status=0; for corner in $(CROSSED); do \
	  for bench in $(CROSSED_BENCHES); do \
	    signoff sim signoff/crossed/snola_crossed.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; exit $$status

# ----------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------
gds: build/gds/snola_core.gds

build/gds/snola_core.gds: layout/snola_core.py
	$(KLAYOUT) -r layout/snola_core.py

# ----------------------------------------------------------------------
# Tests, then sign-off of every configuration
# ----------------------------------------------------------------------
test: setup
	$(VENV)/bin/python -m pytest -q tests

check: test gds
	@set -e; for config in $(CONFIGS); do \
	  signoff run $$config; \
	done

# ----------------------------------------------------------------------
# Datasheet plots from a whole run
# ----------------------------------------------------------------------
# RUN is the folder that make check leaves. Give RUN and RUN_NAME to plot
# another run, such as RUN_NAME="signoff run of 8585f4c".
plots: setup gds plot-gain
	@test -d $(RUN) || { echo "plots: no run folder $(RUN), run make check or give RUN" >&2; exit 1; }
	$(KLAYOUT) -r layout/plot_core.py
	PYTHONPATH=. $(VENV)/bin/python doc/plot_corners.py $(RUN) "$(RUN_NAME)" --out doc/plots

# ----------------------------------------------------------------------
# Customer views
# ----------------------------------------------------------------------
# signoff sim exits 1 when a row is missed at a slow corner, and still
# leaves every raw file and card, so meas/views.py refuses a missing or
# damaged one instead.
views: setup gds
	rm -rf $(VIEWS)
	mkdir -p $(VIEWS)
	-signoff sim signoff/snola.toml sp model --corner $(subst $(space),$(comma),$(CORNERS_ALL)) \
	  -j $(VIEW_JOBS) --out $(VIEWS)/run
	$(VENV)/bin/python -m meas.views write $(VIEWS)/run $(VIEWS) $(COMMIT) $(CORNERS_ALL)
	openvaf model/snola_lna.va -o $(VIEWS)/snola_lna.osdi > $(VIEWS)/run/openvaf.log 2>&1
	cp model/snola_lna_example.sp $(VIEWS)/example.sp
	cd $(VIEWS) && ngspice -b example.sp > run/example.log 2>&1
	$(VENV)/bin/python -m meas.views example $(VIEWS)/run/example.log \
	  $(VIEWS)/run/spec/model/tt/command.log

# ----------------------------------------------------------------------
# Long records on the fitted model
# ----------------------------------------------------------------------
# RUN is a whole sign-off run, whose model bench gives the model of each
# corner. Every corner runs even after a failed one. A missed record
# still exits 0, and a run that cannot be made or read exits 1.
records: setup
	@status=0; for corner in $(CORNERS_ALL); do \
	  bash bench/records.sh $(RUN) $$corner $(RECORDS) || status=1; \
	done; \
	PYTHONPATH=. $(VENV)/bin/python doc/records.py $(RUN) $(RECORDS) doc/records.md "$(RUN_NAME)" || status=1; \
	exit $$status

plot-gain: setup
	bash bench/records.sh $(RUN) tt $(RECORDS) compression
	bash bench/records.sh $(RUN) fast_cold $(RECORDS) compression
	PYTHONPATH=. $(VENV)/bin/python doc/plot_gain.py $(RUN) $(RECORDS) doc/plots/gain_pin.png "$(RUN_NAME)"

# ----------------------------------------------------------------------
# Developer only: copy the frozen limits beside the project
# ----------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
