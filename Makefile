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

# Tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff align long
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: ctrl
	@echo "Unmet rows and parts not built yet (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
		python3 -m lo_align.bench_times build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

# Full search from reset at tt, the main job
align: ctrl
	signoff sim signoff/lo_align.toml align --corner tt

# Full search from reset at every corner
long: ctrl
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/lo_align.toml align --corner $$corner; \
	done
