SIGNOFF  ?= signoff
CORNER   ?= tt
VENV     := build/venv

# TDC ring stages, as drawn in cells/tick_tdc.spice
RING_STAGES := 9
export RING_STAGES

# benches and post scripts call python3, which is the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python

include mk/rtl.mk

.PHONY: all setup test pytest main signoff layout extract layout-plots crossings times tables plots datasheet clean clean-rtl

all: setup rtl

# SET-UP
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# TESTS
test: setup rtl rtl-bench rtl-synth
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# 96 bit cycles of the whole circuit at one corner, with the drawn latch and arrays built first; each
# corner keeps its table in build/main/CORNER/.
# The corner, the kit and the tools are checked before anything is built or removed.
main:
	python3 -m tick.main_run --check $(CORNER)
	$(MAKE) setup rtl layout
	$(PYTHON) -m tick.main_run $(CORNER)

# DRAWN CORE
# layout-plots needs the klayout module, which $(PYTHON_EXE) has.
PYTHON_EXE ?= python3

layout: setup
	$(PYTHON) layout/core.py

# The extracted netlists stand in for each drawn block in the other block's own configuration.
extract: layout
	$(SIGNOFF) extract signoff/tick_latch.toml tick_latch
	$(SIGNOFF) extract signoff/tick_inject.toml tick_inject

layout-plots: layout
	$(PYTHON_EXE) layout/plot.py

# SIGN-OFF
signoff: setup rtl extract
	$(SIGNOFF) run signoff/tick.toml
	$(SIGNOFF) run signoff/tick_latch.toml
	$(SIGNOFF) run signoff/tick_inject.toml

# CROSSINGS
# The block benches once at the supply, temperature and passive crossings, outside CI (tens of CPU minutes)
crossings: setup extract
	$(SIGNOFF) sim benches/crossings.toml latch_tau tdc_bin inject meta --out build/crossings -j 3
	@cat build/crossings/spec/table.md
	$(PYTHON) -m tick.crossings

# BENCH TIMES
# CPU (user) time of each bench at each corner, one signoff sim each, on seven cores
times: setup rtl extract
	$(PYTHON) -m tick.bench_times 7

# SIZING TABLES
# The plots need matplotlib (requirements-plot.txt), which the tests do not.
tables:
	mkdir -p build/tables
	cp benches/table_gmid.inc build/tables/
	cd build/tables && ngspice -b $(CURDIR)/benches/table_gmid_tt.sp > table_gmid_tt.log
	cd build/tables && ngspice -b $(CURDIR)/benches/table_gmid_ss_cold.sp > table_gmid_ss_cold.log

plots: setup tables
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements-plot.txt
	$(PYTHON) benches/plot_gmid.py doc/table_gmid.png
	$(PYTHON) benches/plot_delay.py

# DATASHEET
# The table of rows and the plots from a finished signoff run, e.g.
# make datasheet FROM=build/signoff RUN="CI run of commit abc1234", with TABLE_EXTRA="--extra NAME=VALUES"
# and PLOT_EXTRA="--long SPEC --long-run NAME" where the model, agree and cosim runs come from another run.
datasheet: setup rtl
	@test -n "$(FROM)" -a -n "$(RUN)" || { echo "give FROM (signoff's build folder) and RUN (the run's name)"; exit 2; }
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements-plot.txt
	$(PYTHON) doc/datasheet_table.py $(FROM) --run "$(RUN)" $(TABLE_EXTRA)
	$(PYTHON) doc/datasheet_plots.py $(FROM)/tick/spec --run "$(RUN)" $(PLOT_EXTRA)

clean-rtl:
	rm -rf $(RTL_BUILD)

clean:
	rm -rf build
