# Synthesise the wake-up sequencer to sky130_fd_sc_hd (typical Liberty) with Yosys.
# Writes build/rtl/hiplet_seq_hd.v (the mapped netlist) and build/rtl/hiplet_seq_stat.json
# (its cell counts, read by benches/pd_leakage.py for the library leakage).
# Run from the project root: yosys -c flow/synth_seq.tcl
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl
read_liberty -lib $lib
read_slang rtl/hiplet_seq.sv
synth -top hiplet_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
tee -o build/rtl/hiplet_seq_stat.txt stat -liberty $lib
tee -q -o build/rtl/hiplet_seq_stat.json stat -json
write_verilog -noattr build/rtl/hiplet_seq_hd.v
