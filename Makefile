# ============================================================================
# Makefile  --  build, test and sign-off of the mixing DAC
# ============================================================================

SHELL     := /bin/bash
VENV      := .venv
PYTHON    := $(VENV)/bin/python
BUILD     := build
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(sort $(filter-out %.limits.toml,$(CONFIGS)))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK  := ihp-sg13g2

.PHONY: all setup rtl logic sizing layout picture typical test signoff static300 flow datasheet clean

all: rtl sizing layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# The pyenv interpreter needs HOME, so the environment is made from the system one.
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV) || { apt-get update && apt-get install -y python3-venv && /usr/bin/python3 -m venv $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Decoder for co-simulation
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/decoder_cosim.vvp

$(BUILD)/rtl/decoder_cosim.vvp: rtl/decoder.sv benches/decoder_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Decoder benches in Icarus, logs in build/logic/
logic:
	python3 -m post.logic

# ----------------------------------------------------------------------------
# Generated sources and sizing tables
# ----------------------------------------------------------------------------
circuits/source_array.sp: circuits/make_source_array.py
	$(PYTHON) $< --output $@

sizing: $(VENV)/ready $(BUILD)/sizing/.done

$(BUILD)/sizing/.done: sizing/gmid.py sizing/inverter_delay.py
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/inverter_delay.py
	touch $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
layout: $(VENV)/ready $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py circuits/make_source_array.py
	$(PYTHON) layout/core.py --output $@

picture: doc/core_layout.png

doc/core_layout.png: $(BUILD)/layout/core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------------
# Main job: the whole circuit at the typical corner
# ----------------------------------------------------------------------------
# The four benches run side by side, one job each, and the staircase sets the length.
typical: setup rtl layout
	signoff sim -j 4 --out $(BUILD)/typical signoff/sokmix.toml staircase carrier static model --corner typical --samples 0; \
	status=$$?; $(PYTHON) -m post.typical $(BUILD)/typical || status=1; exit $$status

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup rtl
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own log, printed in turn. The
# whole circuit's staircases and fault reruns set the length of the run, so it
# takes every core and each other configuration runs on a single core beside it.
# signoff starts the whole circuit's jobs in the order of the locked rows, so the
# model bench and its fault rerun start last. Half as many jobs again as there
# are cores lets them start while the short static samples still fill the queue.
WHOLE := signoff/sokmix.toml
JOBS  := $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff: setup rtl layout
	mkdir -p $(BUILD)/logs
	for config in $(CONFIGS); do \
	  cores=$$([ $$config = $(WHOLE) ] && echo "-j $(JOBS)" || echo "-j 1"); \
	  signoff run $$cores $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; exit $$status

# ----------------------------------------------------------------------------
# Long record: 300 mismatch samples of the static bench at slow_cold
# ----------------------------------------------------------------------------
static300: setup rtl layout
	signoff sim signoff/sokmix.toml static --corner slow_cold --samples 300

# ----------------------------------------------------------------------------
# Decoder through the kit's OpenROAD flow, into build/flow
# ----------------------------------------------------------------------------
flow:
	python3 flow/flow.py

# ----------------------------------------------------------------------------
# Datasheet curves and row table from a whole sign-off run
# ----------------------------------------------------------------------------
# make datasheet RUN=build/signoff/sokmix TITLE="the whole CI run on commit <hash>"
RUN   ?= $(BUILD)/signoff/sokmix
TITLE ?= the sign-off run in $(RUN)

datasheet: setup
	$(PYTHON) doc/datasheet.py $(RUN) --title "$(TITLE)"

clean:
	rm -rf $(BUILD)
