# model: model_error could not fail; model_state, and why it runs one cycle at a time

**Seen.** model_error (the model's ones density against the transistors' over the 192 cycles at
+0.5 FS) is set by the input and full scale, not by the loop's parameters: the planted Ci1 fault
(a1 = b1 = 0.333) moves it by one count (design review R23).

**First form tried.** The model's integrator equations run from the transistors' u1 and u2 at
int_rst's release, driven by the comparator's own bits (v(xdut.y)), compared at each P1 end.
On the dc run at tt (`signoff sim signoff/hiplet.toml dc --corner tt --out build/sim-dc-tt2`,
2026-12-24, INT1 extracted, the rest schematic) it drifts: -36 mV in u1 and -884 mV in u2 by
the last counted cycle. **Cause:** with the bits given, nothing holds the model's state to the
transistors'; the integrators are nearly lossless (leak a1/A about 6e-5 a cycle), so every
per-cycle charge the model leaves out accumulates in u1, and u2 integrates u1. Stepped one cycle
at a time from the transistors' own state the model is off by 0.21 mV rms in u1 (a fit gives
+0.24 mV a cycle plus 0.10 mV against y: an offset the model lacks and 4e-4 of a1's reference
step) and 0.18 mV rms in u2 (0.18 mV against y: 1.6e-3 of b2, then the plan's typed value).
A 0.2 mV a cycle omission grows to about 40 mV in u1 and about 1 V in u2 over 200 cycles, so a
limit from the release could not be derived from the model's terms.

**Fix.** model_state_mv: for each of the 192 counted cycles, the equations stepped once from the
transistors' u1, u2 at the P1 end before (read 2 ns before p1 falls; both integrators hold in
P1) with the comparator's y (read a quarter cycle after that edge, in the P2 it drives; checked
against the bits of bs), against the transistors' u1, u2 at this P1 end; the worst over u1 and
u2 in mV. The run from the release is still printed as info. Limit 1.5 mV, derived in the row's
about (switch charge injection 0.5 mV, the parameters to 0.2 % of the largest step 0.6 mV, the
transient's reltol on the largest step 0.35 mV). A 1 % a1 error gives 1 % of a1 (x - y) FS,
3.4 mV where y = -1.

**Runs** (2026-12-24, dc bench at tt, INT1 extracted, the rest schematic):

| run | model_state_mv | u1 worst / rms | u2 worst / rms | deck | post script |
|---|---|---|---|---|---|
| this worktree, `--out build/sim-dc-tt2` | 0.3758 (met, at most 1.5) | 0.376 / 0.206 mV | 0.267 / 0.181 mV | 556 s | 42 s |
| a copy with tests/faults/int1_ci1_missing_unit.patch, `make layout`, `--out build/sim-dc-tt-fault` | 0.5122 (met) | 0.512 / 0.281 mV | 0.275 / 0.185 mV | 542 s | 42 s |

| this worktree after INT2's ratios were measured (commit e8da71e), `--out build/sim-dc-tt3` | 0.3757 (met) | 0.376 / 0.206 mV | 0.159 / 0.044 mV | 309 s | 39 s |

The post script's 39 to 42 s is its characterisation (28.9 s and 12.5 s of ngspice); model_state
itself takes under 0.1 s. **The planted fault does not fail model_state**: the post script
characterises the run's own netlist, so the model takes the faulty Ci1 (a1 0.3333) and agrees
with the transistors cycle by cycle. The fault is caught by model_a1 (0.25 within 1 %); the same
faulty waveform judged with the good circuit's parameters gives 113 mV. model_state finds a
model that disagrees with its own characterisation (a wrong equation, parameter or reading),
not a circuit fault that the characterisation sees. No [[fault]] entry is added for it (each
would rerun a whole-modulator dc run at each corner).
