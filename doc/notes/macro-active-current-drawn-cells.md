# Active current over 50 uA at tt once every bootstrapped cell carries its drawn parasitics

**Seen.** The macro at tt (1.8 V, 27 C) at +0.5 FS DC, as the dc bench runs it, but with every
hiplet_bootsw and hiplet_bootph instance outside the flat extracted first integrator (INT2's
seven switches and two bootstrapped phases, the two switches of INT2's hiplet_rstsw, the four of
the common-mode presets) taken from the extraction of its own drawn cell, and a copy of the
sequencer's Yosys netlist on kit transistors beside the co-simulated sequencer, on the macro's
clk_seq, en and bias_ok, on a supply source of its own (the active bench, benches/active.py;
`signoff sim signoff/hiplet.toml active --corner tt`, 2026-12-25, on the sources of 46ce10c with
the bench added): 50.279 uA from vdd and 0.085 uA from the sequencer's gates, 50.36 uA against
the specification's 50 uA (row i_active_drawn, missed). The dc bench on the same sources, with
the schematic cells: 49.45 uA.

**Cause.** The schematic hiplet_bootsw and hiplet_bootph hold no bottom-plate or wire
capacitance: the drawn cells' extraction supplies it (about 10 fF vdd to vss, 2 to 4 fF on each
phase pin, the boot capacitor's bottom plate and the boosted nodes), and the copies outside
hiplet_int1 were simulated bare. The nine switching copies of INT2 (its seven switches and two
bootstrapped phases) charge those nodes every cycle: the active bench's vdd figure is 0.83 uA
over the dc bench's on the same sources (part of it the bench's finer truncation tolerance and
the sequencer's clock pins on clk_seq, not separated by a run). The CMFB's
bootstrapped phases had already taken 0.87 uA of the 1.4 uA margin (48.58 to 49.45 uA), so the
parasitics took the macro over the limit. The co-simulated sequencer draws no supply current;
its gates on transistors add 0.085 uA (clocked, valid high; their clock pins' charge comes from
the clock generator and is in the vdd figure).

**Why the benches passed.** signoff supplies each listed cell's netlist to a deck by the cells
that the deck names; hiplet_int2 and hiplet_cmpre are schematics that name hiplet_bootsw, so
their copies come from hiplet_bootsw's schematic file. The active bench is a command bench that
names hiplet_bootsw and hiplet_bootph itself: the run's netlist then holds their extractions
ahead of the schematics, and ngspice keeps the first definition of a subcircuit (the bench
checks that the kept ones hold the parasitic capacitors).

**Numerics.** With the dc bench's truncation tolerance (xtrtol 7, 50 ns largest step) the
sequencer's gate copy missed counter increments and raised valid 4 cycles after the
co-simulated sequencer; its gates alone on an ideal clock did the same with xtrtol 7 and a 50 ns
largest step, and ran right with either alone. The bench uses xtrtol 1 (ngspice's default with
XSPICE devices): the copy runs within 1 ns of the co-simulation, and the run takes about 1.6
times as long as with 7 (2,295 s at tt in the fresh-clone CI of ef489d9).

**Fix.** INT2's OTA, where the current serves least: INT2 settles about 72 fC a side against
INT1's 0.55 pC, and its errors are first-order shaped by INT1 in the band.
1. First attempt: tail 4 to 3 units, top sources 4 to 3 a side, sinks 3 to 2 a side (three PMOS
   units of 0.465 uA less). Runs of 2026-12-25 on it (INT1 extracted, the rest schematic):
   active 48.94 uA at tt (48.854 uA from vdd), the dc bench's 48.03 uA; the phase margins and
   every other row held. But the sinks then carried 1.05 uA a unit against the vcmfb_ref
   replica's 1.0 uA (0.93 before), and the output common mode, which follows the control node's
   offset from vcmfb_ref, rose: cm_at_valid 25.96 mV at ff (16.72 before; INT2's common mode 23
   to 26 mV above vcmo while converting, INT1's 9 mV), 17.95 mV at tt, 21.24 mV at tt sample 3
   (15.04 before), 11.4 to 15.3 mV over the ss samples (6.5 to 10.3 before), sleep_cm_at_valid
   21.95 mV at ff (13.81 before). Met, but with 4 mV left at ff; not kept.
2. Taken: tail 2 units (0.93 uA), top sources 3 a side, sinks 2 a side: 0.47 + 1.40 = 1.86 uA
   into 2 units, 0.93 uA a unit, the density of the first cut's sinks; four PMOS units less
   than before (INT2 about 4.6 times its bias input against 6.4). The top sources stay above
   the tail, so the cascodes keep 0.47 uA while the whole tail slews into one side.
   Runs of 2026-12-25/26 on it (`signoff sim signoff/hiplet.toml BENCH`, INT1 extracted, the
   rest schematic): active 48.48 uA at tt (48.392 uA from vdd, 0.085 uA from the sequencer's
   gates; 1.52 uA under the limit), the dc bench 47.53 uA at tt, 34.80 uA at ss and 62.36 uA at
   ff, ones_density 0.755 / 0.750 / 0.755 at tt / ss / ff, model_state 0.39 / 0.34 / 0.47 mV;
   cm_at_valid 16.79 mV at ff and 10.88 mV at tt, cm_at_valid_mismatch 11.39 to 13.66 mV over
   the tt samples, cm_at_valid_mismatch_ss 8.56 to 9.07 mV; sleep_cm_at_valid 13.67 mV at ff,
   11.17 to 13.12 mV over the tt samples, sleep_v_min -0.028 V at ff; pm_dm2 86.3 to 87.0 deg,
   pm_cm2 73.7 to 76.1 deg (INT1's unchanged); the model's peak SNDR at its worst point (ff,
   85 C, 1.62 V, sample 3) 78.821 dB, as before. INT2's DC gain in the model's
   characterisation 67.7 to 68.6 dB.
   `.ci/run` on a fresh clone of ef489d9 (2026-12-26, exit 0 in 4612 s, SIGNOFF OPEN with every
   failing item in signoff/pending, hiplet_int1 SIGNOFF PASS) gave the same value in each of
   these rows; its worst peak SNDR over the 24 points is 78.819 dB at ff, 85 C, 1.98 V, sample 2.

**Bench expectations.** The stab bench checks each integrator's supply over its bias input
against 0.46 times its PMOS units: INT2's are now 2 + 2 x 3 + 2 = 10 (4.60).
