# Hiplet: build, main job, tests and sign-off.
#   make rtl       the sequencer for co-simulation (Icarus) and its sky130_fd_sc_hd netlist (Yosys)
#   make main      the whole modulator at typical on transistors (dc bench), printing its figures
#   make test      the project's own tests (pytest)
#   make signoff   `signoff run` on each configuration in signoff/ (verdict on the last line)
#   make switch    switch bench at tt, ss and ff; records docs/results/switch.md
#   make waves     whole-modulator waveform plot at typical (docs/waves_tt.png)
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

RTL := rtl/hiplet_seq.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl main test signoff switch waves clean

all: rtl

rtl: build/rtl/hiplet_seq.vvp build/rtl/hiplet_seq_stat.json

build/rtl/hiplet_seq.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/hiplet_seq_stat.json build/rtl/hiplet_seq_hd.v &: $(RTL) flow/synth_seq.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c flow/synth_seq.tcl

main: rtl
	signoff sim signoff/hiplet.toml dc --corner tt

test: rtl
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

switch:
	bash flow/switch_corners.sh

waves: rtl
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/hiplet.toml dc --corner tt
	$(PYTHON) docs/plot_waves.py build/signoff/hiplet.sim.dc/spec/dc/tt/modulator.raw docs/waves_tt.png

clean:
	rm -rf build
