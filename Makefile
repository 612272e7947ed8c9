# ------------------------------------------------------------------------------
# Makefile    Lustrel lane build, runs and tests
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= typical
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables channel lane bench delay_sweep test signoff plots clean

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

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# the whole transistor lane at one corner, with its figures
lane: venv
	signoff sim signoff/lustrel.toml lane --corner $(CORNER)

# any one bench at one corner, as BENCH=delay
bench: venv
	signoff sim signoff/lustrel.toml $(BENCH) --corner $(CORNER)

# every dly_sc code at one corner, as CORNER=slow
delay_sweep: venv
	signoff sim signoff/lustrel.toml delay_sweep --corner $(CORNER) --out build/signoff/delay_sweep_$(CORNER)

plots: venv
	$(PYTHON) -m lustrel.channel plot doc/img/channel_loss.png
	$(PYTHON) benches/plot_lane.py build/signoff/lustrel.sim.lane/spec/lane/typical doc/img/lane_eye.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lustrel.toml

signoff: venv
	signoff run signoff/lustrel.toml

clean:
	rm -rf build
