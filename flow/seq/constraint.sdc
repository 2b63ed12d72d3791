# Wake-up sequencer: clk_seq is the macro's 1.024 MHz clock gated by en (976.5625 ns).
set period 976.5625
create_clock -name clk_seq -period $period [get_ports clk_seq]
# Jitter of the MCU's clock bears on setup; hold paths share one edge, where only skew
# (propagated after the tree) counts.
set_clock_uncertainty -setup 0.25 [get_clocks clk_seq]
set_clock_uncertainty -hold 0.05 [get_clocks clk_seq]
set_clock_transition 2.0 [get_clocks clk_seq]

# en and bias_ok are asynchronous: they reach the flip-flops' reset pins only (en AND
# bias_ok), and the release goes through the two-flop synchroniser.
set_input_delay 0 -clock clk_seq [get_ports {en bias_ok}]
set_false_path -from [get_ports {en bias_ok}]

# Outputs: int_rst must fall before p1 rises, 5 to 15 ns after clk's rising edge (the clock
# generator's non-overlap gap), so every output must arrive within 5 ns of clk_seq rising:
# required time = period - output delay = 5 ns.
set_output_delay [expr {$period - 5.0}] -clock clk_seq [get_ports {clk_en int_rst valid}]
set_load 0.01 [get_ports {clk_en int_rst valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk_seq en bias_ok}]

# 5% derate on every delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
