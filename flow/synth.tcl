# Synthesise one of the project's logic designs to sky130_fd_sc_hd (typical Liberty) with Yosys:
# the design named by the environment variable TOP, from rtl/$TOP.sv. Writes
# build/rtl/${TOP}_hd.v (the mapped netlist, for the logic bench's gate-level runs) and
# build/rtl/${TOP}_stat.json (its cell counts; benches/pd_leakage.py reads the sequencer's for
# its library leakage). Run from the project root: TOP=hiplet_seq yosys -c flow/synth.tcl
# (`make rtl` runs it for hiplet_seq and hiplet_sinc3).
yosys -import
if {![info exists ::env(TOP)]} { error "flow/synth.tcl: set TOP to the design (hiplet_seq or hiplet_sinc3)" }
set top $::env(TOP)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl
read_liberty -lib $lib
read_slang rtl/$top.sv
synth -top $top -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
tee -o build/rtl/${top}_stat.txt stat -liberty $lib
tee -q -o build/rtl/${top}_stat.json stat -json
write_verilog -noattr build/rtl/${top}_hd.v
