# The logic through the stock OpenROAD flow: figures and run

Run: `signoff sim signoff/hiplet.toml flow --out build/sim-flow` (the command bench `flow`,
`bash flow/run_flow.sh`, NUM_CORES 2), 2026-12-24, on commit a8b85bf: 268 s for both designs
(the decimator's route about 190 s). The same figures came from the run before, on commit
c308981, 276 s, before check_setup's warnings were read (none at any corner). ORFS in $FLOW_HOME, platform sky130hd, synthesis with SYNTH_ARGS = -noabc and
no adder map; the flow repairs at CORNERS = slow fast (SLOW_LIB_FILES ss_n40C_1v60,
FAST_LIB_FILES ff_n40C_1v95); flow/flow_figures.tcl then times 6_final.odb with the flow's
6_final.spef at each of ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, one Liberty
loaded at a time, with the 5% derate of each SDC (set_timing_derate -early 0.95 -late 1.05).

| figure | sequencer | decimator | worst at |
|---|---|---|---|
| setup slack (ns) | 2.418 | 290.16 | ss_n40C_1v60 (both) |
| hold slack (ns) | 0.159 | 0.163 | ff_n40C_1v95 (both) |
| DRC violations + antenna nets | 0 + 0 | 0 + 0 | |
| library leakage at ff_100C_1v95 (nA) | (pd bench) | 12,298 on vdd_dec | |

Slack at each end (setup / hold, ns): sequencer ss_n40C 2.418 / 0.650, ss_100C 2.692 / 0.635,
ff_n40C 4.082 / 0.159, ff_100C 4.079 / 0.173; decimator ss_n40C 290.16 / 0.604, ss_100C
290.39 / 0.629, ff_n40C 291.87 / 0.163, ff_100C 291.85 / 0.177. The cold Liberty is the worse
at both ends (slow for setup, fast for hold), so the flow repairs at the cold ends.

What the slacks are measured against:
- Sequencer: every output must arrive within 5 ns of clk_seq rising (output delay period - 5 ns),
  since int_rst has to fall before p1 rises (the clock generator's non-overlap gap is 5 to 15
  ns); its worst path is int_rst's flip-flop and output buffer, 2.33 ns at ss_n40C_1v60. en and
  bias_ok reach only the flip-flops' reset pins and are declared asynchronous (false path).
- Decimator: bs arrives up to 100 ns after clk rises (the comparator's decision budget) and
  valid 20 ns after it; both are captured on the falling edge, 488 ns later. The worst setup
  path runs from bs through the three integrators' adders, the combs, the rounding and the
  saturation into pcm.

The decimator: 1,420 logic cells (164 flip-flops dfrtn_1), die 178 x 178 um at 40% core
utilisation; its cell rows' power net is named vdd_dec (flow/sinc3/pdn.tcl, the stock grid with
that net; ground vss). The leakage line is the worst state of each cell from the Liberty (the
reading benches/pd_leakage.py makes for the sequencer), fillers and taps left out: an upper
bound. The flip-flops give 3.7 uA of it. The plan's review (R3) estimated 3.5 to 4 uA at
ff_100C for about 160 flip-flops, the flip-flops alone; the gates add the rest.

Not run: the flow's `make lvs` (it fails as installed), a DRC of the flow's GDS in KLayout or
Magic, and a gate-level simulation of the routed netlist (the logic bench runs the Yosys
netlists of `make rtl`).

Seen on the way: the routed sequencer holds 33 cells, not the 23 of the Yosys netlist that
`make rtl` writes and the pd bench counts (benches/pd_leakage.py reads
build/rtl/hiplet_seq_stat.json): the flow adds 5 port buffers (clkdlybuf4s15_1), 4 clock-tree
buffers and a few resized gates. Read from the same run's 6_final.odb with the pd bench's
reading of the ff_100C_1v95 Liberty (worst state of each cell), the routed sequencer leaks
0.391 uA against the 0.278 uA that the pd bench adds at ff (i_powerdown 0.281 uA in the last
CI run, so about 0.39 uA with the routed cells: still under the 1 uA row, further from the
0.2 uA stretch). The pd bench was not changed here.
