ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

.PHONY: all
all: ctrl

# Controller for d_cosim

CTRL_DIR := build/ctrl
CTRL_RTL := rtl/lo_align_ctrl.sv rtl/lo_align_ctrl_cosim.sv
CTRL_LIB := $(CTRL_DIR)/lo_align_ctrl_cosim.so

.PHONY: ctrl
ctrl: $(CTRL_LIB)

# vlnggen names its output after the first argument ending in .v, so the wrapper is linked in
# under that extension. Verilator still reads it as SystemVerilog.
$(CTRL_LIB): $(CTRL_RTL)
	rm -rf $(CTRL_DIR)
	mkdir -p $(CTRL_DIR)
	ln -s $(ROOT)/rtl/lo_align_ctrl_cosim.sv $(CTRL_DIR)/lo_align_ctrl_cosim.v
	cd $(CTRL_DIR) && ngspice vlnggen -- --top-module lo_align_ctrl_cosim -Wall \
		lo_align_ctrl_cosim.v $(ROOT)/rtl/lo_align_ctrl.sv
	test -f $@

# Controller testbenches in Icarus, under build/logic

LOGIC_CASES ?= 1000

.PHONY: logic
logic:
	python3 -m lo_align.logic --cases $(LOGIC_CASES)

# Controller through the kit's OpenROAD flow, in build/flow

.PHONY: flow
flow:
	flow/run.sh

# Calibration core layout, written to build/gds/cal_core.gds

PYTHON_EXE ?= python3

.PHONY: layout extracted
layout:
	$(PYTHON_EXE) layout/cal_core.py

# Magic lists every finger of a MOS as a device of its own, which tripled the cost of a step of the
# core. The benches simulate its netlist with each device's parallel fingers joined again.
extracted: layout
	signoff extract -D joined= signoff/cal_core.toml cal_core
	python3 -m lo_align.extracted build/extracted/cal_core.spice build/extracted/cal_core_joined.spice

# Tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff align long crossings
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, since align alone takes most of the run: the block
# benches and the drawn core get one core each and the specification's benches the rest.
CORES := $(shell nproc)
OTHER_CONFIGS := $(words $(filter-out signoff/lo_align.toml,$(CONFIGS)))
MAIN_CORES := $(shell echo $$(( $(CORES) > $(OTHER_CONFIGS) ? $(CORES) - $(OTHER_CONFIGS) : 1 )))

signoff: ctrl extracted
	@echo "Unmet rows and parts not built yet (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=1; [ $$name != lo_align ] || cores=$(MAIN_CORES); \
		signoff run -j $$cores $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		python3 -m lo_align.bench_times build/signoff/$$name || status=1; \
	done; exit $$status

# Full search from reset at tt, the main job
align: ctrl
	signoff sim signoff/lo_align.toml align --corner tt

# Full search from reset at every corner, one corner a core, with the reference trim at 01010 so
# that the decisions alternate. A corner whose run fails fails the target.
LONG_CORNERS := tt ss_cold ss_hot ff_hot

long: ctrl extracted
	@mkdir -p build/long
	@status=0; pids=""; \
	for corner in $(LONG_CORNERS); do \
		signoff sim signoff/lo_align.toml align --corner $$corner --at ref_trim=10 \
			--out build/long/$$corner > build/long/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LONG_CORNERS); do echo "== $$corner"; cat build/long/$$corner.log; done; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges that the locked
# corners leave out (doc/corners.rst)
CROSSINGS := ss_cold_bcs,ff_hot_low,ss_hot_high_bcs,ff_hot_wcs
CROSSING_BENCHES := swap quad lpf preamp comp idle_core trim lock

crossings: ctrl
	signoff sim tests/cases/crossed_corners.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--out build/crossings
