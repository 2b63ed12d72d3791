# ORFS configuration of the wake-up sequencer (sky130hd), read by flow/run_flow.sh, which sets
# HIPLET_ROOT (the project's root) and WORK_HOME (build/flow/seq).
export DESIGN_NAME     = hiplet_seq
export DESIGN_NICKNAME = hiplet_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HIPLET_ROOT)/rtl/hiplet_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HIPLET_ROOT)/flow/seq/constraint.sdc

# The flow repairs at both ends: the slowest and the fastest Liberty of the kit's ranges
# (flow/run_flow.sh sets SLOW_LIB_FILES and FAST_LIB_FILES; its timing script then times all
# four temperature ends on the routed design).
export CORNERS = slow fast

# 23 cells: a small fixed die that still holds two met4 and met5 straps of the stock grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.35

# No adder map, and -noabc in Yosys's generic synth pass (the flow's own abc pass maps the
# gates afterwards): at 1 MHz the adders need no speed.
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -noabc

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
