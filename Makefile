# JEWIL: build, lint and sign off. `make test` is what CI runs (see README.md).
SHELL := /bin/bash
PYTHON ?= python3
RTL := rtl/jw_track.sv rtl/jw_count.sv rtl/jw_window.sv rtl/jw_lock.sv rtl/jw_regs.sv rtl/jw_seq.sv \
       rtl/jw_ctrl.sv
BUILD := build

.PHONY: all rtl lint unit test logic loop loop-ss loop-ff loop-closed blocks tuning gate-cap flow layout-image signoff pending clean

all: rtl lint

# The logic: compiled by Icarus, linted by Verilator and synthesised by Yosys with jw_ctrl on top
# (all must be clean); the tracking filter is linted on its own too, as the loop bench runs it alone.
rtl: $(BUILD)/rtl/jw_ctrl.vvp
$(BUILD)/rtl/jw_ctrl.vvp: $(RTL) benches/tb/jw_loop_top.sv
	mkdir -p $(BUILD)/rtl
	verilator --lint-only -Wall rtl/jw_track.sv
	verilator --lint-only -Wall --top-module jw_ctrl $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top jw_ctrl; check -assert"
	iverilog -g2012 -s jw_ctrl -o $@ $(RTL)

# The analog netlists: wire loads, delvtrand, nothing ideal inside or between the blocks.
lint:
	$(PYTHON) -m benches.lint_netlist analog

# Unit tests of the measurement code, the lint and the co-simulation bridge.
unit:
	$(PYTHON) -m pytest -q tests/unit

# The logic's cocotb cases around the model, and the reset test.
logic: rtl
	signoff sim signoff/jewil.toml logic

# The main job: the loop bench at the typical corner (the two-run form, as CI runs it), and at ss and ff.
loop: rtl
	signoff sim signoff/jewil.toml loop --corner tt

loop-ss: rtl
	signoff sim signoff/jewil.toml loop --corner ss

loop-ff: rtl
	signoff sim signoff/jewil.toml loop --corner ff

# Both loops on transistors from the settling run's start, CLOSED_CYCLES reference cycles at tt
# (outside CI: about a CPU minute a cycle). signoff sim reports the loop rows as not measured, since
# this form prints only the logic's trace, so the bench's own last figure decides.
CLOSED_CYCLES ?= 48
CLOSED_LOG := $(BUILD)/signoff/jewil.sim.loop/spec/loop/tt/command.log
loop-closed: rtl
	rm -f $(CLOSED_LOG)
	-JEWIL_LOOP_FORM=closed JEWIL_CLOSED_CYCLES=$(CLOSED_CYCLES) signoff sim signoff/jewil.toml loop --corner tt
	grep -q '^closed_final_trim = ' $(CLOSED_LOG)

# The block runs and the model fitted from them, and the tuning bench, at the typical corner.
blocks:
	signoff sim signoff/jewil.toml blocks --corner tt

tuning:
	signoff sim signoff/jewil.toml tuning --corner tt

# The kit's gate capacitance a fin, behind the datasheet's capacitor areas (no row reads it, so the
# sign-off run leaves it out).
gate-cap:
	signoff sim signoff/jewil.toml gate_cap --corner tt

# The logic's layout through the kit's stock OpenROAD flow, timed at the slow and fast corners.
flow: rtl
	signoff sim signoff/jewil.toml flow

# The routed logic's picture in doc/, from the flow bench's last run (openroad's own image, offscreen).
FLOW_RESULTS := $(BUILD)/signoff/jewil.sim.flow/spec/flow/tt/flow/results/asap7/jw_ctrl/base
layout-image:
	RESULTS=$(CURDIR)/$(FLOW_RESULTS) IMAGE=$(CURDIR)/doc/jw_ctrl_layout.png QT_QPA_PLATFORM=offscreen \
	    openroad -no_init -exit flow/image.tcl

# The whole sign-off run; its last line is the verdict.
signoff: rtl lint
	signoff run signoff/jewil.toml

pending:
	@echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# The test command: everything built from source, every test, then the sign-off run, whole.
test: rtl lint unit pending
	signoff run signoff/jewil.toml

clean:
	rm -rf $(BUILD)
