# Sequencer bench: a reset that landed just before a check failed on the gate netlist

Seen: the first run of benches/logic/tb_seq.sv on the synthesised netlist
(build/rtl/hiplet_seq_hd.v with the kit's functional models, -DUNIT_DELAY=#1) gave
`failures = 1`: at 506.905 us the outputs still read 101 (clk_en, int_rst, valid) while the
reset was asserted. The RTL gave 0.

Cause: the bench. One of the random wakes dropped en 0.18 ns before a check (checks run 1 ns
before each clk edge); the netlist needs about 1 ns (the and2 of en and bias_ok, then the
flip-flops' reset, one unit delay each) to clear its outputs. The RTL clears them in zero time.

Fix: a check 1 ns before an edge is skipped when the reset changed in the last 5 ns; the check
made 5 ns after every assertion of the reset judges that case. Both runs then give 0 failures
over 1695 checks and 22 wakes to valid (`bash benches/logic.sh`, 2026-12-24).
