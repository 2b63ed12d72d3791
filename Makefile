# Hiplet: build, main job, tests and sign-off.
#   make rtl       the sequencer for co-simulation (Icarus) and its sky130_fd_sc_hd netlist (Yosys),
#                  and the sinc3 decimator's simulation (Icarus) and netlist (Yosys)
#   make logic     the logic bench: sequencer bench and reset test (RTL and gates), decimator bench
#   make flow      the sequencer and the decimator through the kit's stock OpenROAD flow (about
#                  5 minutes on 2 cores), printing slack, violations and the decimator's leakage
#   make main      the whole modulator at typical on transistors (dc bench), printing its figures
#   make test      the project's own tests (pytest)
#   make signoff   `signoff run` on each configuration in signoff/ (verdict on the last line)
#   make switch    switch bench at tt, ss and ff; records doc/results/switch.md
#   make waves     whole-modulator waveform plot at typical (doc/waves_tt.png)
#   make crossings the shortest bench of each block at the crossings of the ranges, once,
#                  outside CI; records doc/results/crossings.md
#   make layout    the drawn first integrator, its bootstrapped switch and phase (build/layout/*.gds)
#   make layout-png  a PNG of the drawn first integrator from that GDS (doc/layout_int1.png)
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

RTL := rtl/hiplet_seq.sv
SINC3 := rtl/hiplet_sinc3.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# klayout.db runs under the kit's Python (PYTHON_EXE) where it is set
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl main test signoff switch waves crossings clean layout layout-png logic flow

all: rtl layout

rtl: build/rtl/hiplet_seq.vvp build/rtl/hiplet_seq_stat.json build/rtl/hiplet_sinc3.vvp \
	build/rtl/hiplet_sinc3_hd.v

build/rtl/hiplet_seq.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/hiplet_seq_stat.json build/rtl/hiplet_seq_hd.v &: $(RTL) flow/synth.tcl
	@mkdir -p build/rtl
	TOP=hiplet_seq yosys -q -l build/rtl/synth.log -c flow/synth.tcl

build/rtl/hiplet_sinc3.vvp: $(SINC3)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(SINC3)

build/rtl/hiplet_sinc3_hd.v build/rtl/hiplet_sinc3_stat.json &: $(SINC3) flow/synth.tcl
	@mkdir -p build/rtl
	TOP=hiplet_sinc3 yosys -q -l build/rtl/synth_sinc3.log -c flow/synth.tcl

logic: rtl
	signoff sim signoff/hiplet.toml logic --out build/sim-logic

flow:
	signoff sim signoff/hiplet.toml flow --out build/sim-flow

main:
	@echo "make main: the dc bench at typical, one ngspice thread: about 6 minutes (5 to 6 min of"
	@echo "  whole-modulator transient, then about 1 min of block runs and the model for model_error)"
	$(MAKE) --no-print-directory rtl layout
	signoff sim signoff/hiplet.toml dc --corner tt

test: rtl
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q numpy
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

switch: layout
	bash flow/switch_corners.sh

crossings: rtl layout
	bash flow/crossings.sh

waves: rtl layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/hiplet.toml dc --corner tt
	$(PYTHON) doc/plot_waves.py build/signoff/hiplet.sim.dc/spec/dc/tt/modulator.raw doc/waves_tt.png

layout:
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/hiplet_int1.py build/layout/hiplet_int1.gds

layout-png: layout
	$(KLAYOUT_PY) layout/render_png.py build/layout/hiplet_int1.gds hiplet_int1 doc/layout_int1.png 720

clean:
	rm -rf build
