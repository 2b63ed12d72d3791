# Decimator bench: a decimator clocked on the wrong edge passed

Seen: benches/logic/tb_sinc3.sv (first version) was run on copies of rtl/hiplet_sinc3.sv with a
slip each (2026-12-24). A comb fed from the integrator's old value, a missing saturation and a
22-bit datapath gave 170, 132 and 132 failures; the decimator clocked on clk's rising edge in
place of its falling edge gave 0.

Cause: the bench changed bs 5 ns after the rising edge and checked the outputs only once a
cycle, 1 ns after the rising edge. A rising-edge decimator then samples each bit just before
it changes, the same sequence in zero-delay simulation; its flaw is timing (the bit changes
within a few ns of that edge, up to 100 ns at ss), and its outputs change on the rising edge,
where the SoC reads them.

Fix: the bench also records the outputs 1 ns after each falling edge and fails when they have
changed by 1 ns after the next rising edge (the decimator's outputs change on the falling
edge only). The rising-edge copy now gives 6981 failures; the design gives 0.

Also: Icarus's $fscanf reads "x" as a number for %d, so a garbled stimulus line was taken as
an unknown bit; the bench now stops (exit non-zero, no figure) on any value other than 0 or 1
(tests/test_logic_bench.py).

Then, run on the decimator's gate netlist (build/rtl/hiplet_sinc3_hd.v, the kit's functional
models with unit delays), the same check gave 6981 failures: the outputs, read 1 ns after the
falling edge, were still those of the cycle before (the flip-flop's unit delay ends at the same
instant). They are now read 50 ns after the falling edge; RTL and gates give 0, the
rising-edge copy still 6981 (`bash benches/logic.sh`, 2026-12-24).
