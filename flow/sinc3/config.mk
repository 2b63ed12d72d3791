# ORFS configuration of the sinc3 decimator (sky130hd), read by flow/run_flow.sh, which sets
# HIPLET_ROOT (the project's root) and WORK_HOME (build/flow/sinc3).
export DESIGN_NAME     = hiplet_sinc3
export DESIGN_NICKNAME = hiplet_sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HIPLET_ROOT)/rtl/hiplet_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HIPLET_ROOT)/flow/sinc3/constraint.sdc

# Its own supply: the power net of the rows is vdd_dec (the stock grid with that net name).
export PDN_TCL = $(HIPLET_ROOT)/flow/sinc3/pdn.tcl
export PWR_NETS_VOLTAGES = vdd_dec 1.8
export GND_NETS_VOLTAGES = vss 0.0

export CORNERS = slow fast

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5

# No adder map, and -noabc in Yosys's generic synth pass (the flow's own abc pass maps the
# gates afterwards): at 1 MHz the adders need no speed.
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -noabc

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
