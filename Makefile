# ------------------------------------------------------------------------------
# Makefile    Lustrel lane build, runs and tests
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= typical
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables channel logic_tables generated layout lane bench logic crossed drift ripple supply test signoff plots clean

all: channel lane

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Design data
# ------------------------------------------------------------------------------

tables: venv
	$(PYTHON) sizing/tables.py

channel: venv
	$(PYTHON) -m lustrel.channel build

# lane tables of the logic bench, from stated parameters
logic_tables: venv
	$(PYTHON) -m lustrel.model tables tests/cases/logic

generated: channel tables logic_tables

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# the drawn slicer pair, into build/ and never committed
layout: venv
	$(PYTHON) layout/rx_slicer.py build/layout/rx_slicer.gds

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Every bench with a transistor block simulates the drawn slicer pair from its
# extraction, so each target below builds the layout first. The channel, the
# gm/ID tables and the logic's lane tables are committed and need no build.

# the whole transistor lane at one corner, with its figures
lane: venv layout
	signoff sim signoff/lustrel.toml lane --corner $(CORNER)

# any one bench at one corner, as BENCH=delay
bench: venv layout
	signoff sim signoff/lustrel.toml $(BENCH) --corner $(CORNER)

# the logic bench alone
logic: venv
	signoff sim signoff/lustrel.toml logic --out build/signoff/logic

# both logic tops through the stock flow, as the flow bench that CI runs
.PHONY: flow
flow: venv
	signoff sim signoff/lustrel.toml flow --out build/signoff/flow

# one bench at every corner that crossed.toml lists, as BENCH=delay, outside CI,
# JOBS corners side by side (a lane corner takes one core, four during its block runs)
JOBS    ?= 2
CROSSED = $(shell python3 -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('benches/crossed.toml', 'rb'))['corner']))")
crossed: venv layout
	mkdir -p build/crossed
	test -n "$(CROSSED)"
	signoff sim benches/crossed.toml $(BENCH) --corner $(CROSSED) -j $(JOBS) --out build/crossed/$(BENCH) \
	    2>&1 | tee build/crossed/$(BENCH).log; exit $${PIPESTATUS[0]}

# lane trained at one temperature extreme of slow and run at the other, both ways
drift: venv layout
	mkdir -p build/drift
	signoff sim signoff/lustrel.toml lane_drift --corner slow,slow_cold -j 2 --out build/drift/lane_drift \
	    2>&1 | tee build/drift/lane_drift.log; exit $${PIPESTATUS[0]}

# link ripple cases on the sampled eye at the slow and fast corners, which no
# row reads; each corner runs its cases side by side, so corners go in turn
ripple: venv layout
	mkdir -p build/ripple
	signoff sim signoff/lustrel.toml link_ripple --corner slow,slow_cold,fast -j 1 --out build/ripple/link_ripple \
	    2>&1 | tee build/ripple/link_ripple.log; exit $${PIPESTATUS[0]}

# lane trained at the typical corner and run at its process and temperature
# at both supply extremes, side by side
SUPPLIES ?= 1.14,1.26
supply: venv layout
	mkdir -p build/supply
	signoff sim signoff/lustrel.toml lane_supply --corner typical --at vdd=$(SUPPLIES) -j 2 --out build/supply/lane_supply \
	    2>&1 | tee build/supply/lane_supply.log; exit $${PIPESTATUS[0]}

# from the runs of make test (signoff run) at typical, which are not rebuilt here
RUNS := build/signoff/lustrel/spec
plots: venv layout
	test -d $(RUNS)/lane/typical -a -d $(RUNS)/lane/slow -a -d $(RUNS)/model/typical \
	    || { echo "plots: no lane and model runs in $(RUNS); make test first" >&2; exit 1; }
	$(PYTHON) -m lustrel.channel plot doc/img/channel_loss.png
	$(PYTHON) benches/plot_lane.py $(RUNS)/lane/typical doc/img/lane_eye.png
	$(PYTHON) benches/plot_lane.py $(RUNS)/lane/slow doc/img/lane_eye_slow.png
	$(PYTHON) benches/plot_bathtub.py $(RUNS)/lane/typical $(RUNS)/lane/slow doc/img/bathtub.png
	$(PYTHON) benches/plot_margin.py $(RUNS)/model/typical doc/img/margin.png
	$(PYTHON) tb/plot_trace.py
	$(PYTHON) layout/plot_layout.py build/layout/rx_slicer.gds doc/img/rx_slicer_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The drawn slicer's sign-off runs beside the lane's on two cores, and its
# output is printed when both are done.
test: venv layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	status=0; \
	signoff run signoff/slicer.toml -j 2 > build/slicer_signoff.log 2>&1 & slicer=$$!; \
	signoff run signoff/lustrel.toml || status=1; \
	wait $$slicer || status=1; \
	cat build/slicer_signoff.log; \
	exit $$status

signoff: venv layout
	signoff run signoff/lustrel.toml
	signoff run signoff/slicer.toml

clean:
	rm -rf build
