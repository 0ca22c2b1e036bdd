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
RUN     ?= build/signoff/snola
RECORDS := build/records

.PHONY: setup sim corners crossed schematic test gds check plots records plot-gain lock clean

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
	$(VENV)/bin/python doc/results_table.py bias build/corners

# ----------------------------------------------------------------------
# The same rows on the schematic core, for the datasheet
# ----------------------------------------------------------------------
# Every corner of the RF benches with the core's schematic in place of
# its extraction, and no wire load. Missed rows do not stop the run.
schematic: setup
	-signoff sim signoff/snola.toml sp noise func p1db --schematic --out build/schematic
	$(VENV)/bin/python doc/results_table.py compare build/signoff/snola/spec/values.csv \
	  build/schematic/spec/values.csv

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
# Datasheet curves at the typical corner
# ----------------------------------------------------------------------
# signoff sim exits 1 when a row is missed at tt, which still leaves its
# raw files, so the curves are drawn anyway. plot_curves.py refuses a
# missing or truncated raw file.
plots: setup gds
	$(KLAYOUT) -r layout/plot_core.py
	-signoff sim signoff/snola.toml sp --corner tt
	-signoff sim signoff/snola.toml noise --corner tt
	PYTHONPATH=. $(VENV)/bin/python doc/plot_curves.py build/signoff/snola.sim.sp/spec/sp/tt \
	  build/signoff/snola.sim.noise/spec/noise/tt tt doc/curves_tt.png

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
	PYTHONPATH=. $(VENV)/bin/python doc/records.py $(RUN) $(RECORDS) doc/records.md || status=1; \
	exit $$status

plot-gain: setup
	bash bench/records.sh $(RUN) tt $(RECORDS) compression
	bash bench/records.sh $(RUN) fast_cold $(RECORDS) compression
	PYTHONPATH=. $(VENV)/bin/python doc/plot_gain.py $(RUN) $(RECORDS) doc/plots/gain_pin.png

# ----------------------------------------------------------------------
# Developer only: copy the frozen limits beside the project
# ----------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
