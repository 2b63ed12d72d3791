# Synthesise the sinc3 decimator to sky130_fd_sc_hd (typical Liberty) with Yosys.
# Writes build/rtl/hiplet_sinc3_hd.v (the mapped netlist) and build/rtl/hiplet_sinc3_stat.json
# (its cell counts), for the gate-level run of the logic bench.
# Run from the project root: yosys -c flow/synth_sinc3.tcl
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl
read_liberty -lib $lib
read_slang rtl/hiplet_sinc3.sv
synth -top hiplet_sinc3 -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
tee -o build/rtl/hiplet_sinc3_stat.txt stat -liberty $lib
tee -q -o build/rtl/hiplet_sinc3_stat.json stat -json
write_verilog -noattr build/rtl/hiplet_sinc3_hd.v
