# Sequencer synthesis: outputs reported undriven after mapping

Seen: `yosys -c flow/synth_seq.tcl` (first version; now flow/synth.tcl with TOP=hiplet_seq) stopped at `check -assert` with
"Wire hiplet_seq.\clk_en is used but has no driver" for all three outputs, although
`dfflibmap` had mapped the 8 reset and 1 set flip-flops to sky130_fd_sc_hd__dfrtp_1 and
dfstp_1.

Cause: the kit cells were instantiated as black boxes of unknown port direction, so the check
could not see their Q pins as drivers. Also, `abc` chose lpflow_isobufsrc, a power-gating cell
that the plan does not use.

Fix: `read_liberty -lib` of the same Liberty before reading the RTL, and `-dont_use *lpflow*`
on dfflibmap and abc. The netlist now maps to 23 ordinary cells (9 flip-flops) and the check
passes.
