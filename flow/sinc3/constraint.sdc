# sinc3 decimator: clk is the macro's 1.024 MHz clock pin (976.5625 ns).
set period 976.5625
create_clock -name clk -period $period [get_ports clk]
# Jitter of the MCU's clock bears on setup; hold paths share one edge, where only skew
# (propagated after the tree) counts.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# bs changes after clk rises, once the comparator has decided (at most 100 ns, row
# comp_decide); valid comes from the sequencer's flip-flop a few ns after the rising edge.
# Both are sampled on clk's falling edge.
set_input_delay -max 100.0 -clock clk [get_ports bs]
set_input_delay -min 1.0 -clock clk [get_ports bs]
set_input_delay -max 20.0 -clock clk [get_ports valid]
set_input_delay -min 1.0 -clock clk [get_ports valid]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk bs valid}]

# The SoC reads pcm and pcm_valid on clk's rising edge.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5% derate on every delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
