# noise bench: a failed operating point could still print a noise figure

**Seen** (resize attempt of doc/notes/int-low-noise-resize.md, schematic, ss/-40 C/1.62 V,
2026-12-23): the operating point of the noise deck in P2 failed (gmin and source stepping
failed, NaN node voltages), yet the deck ran its AC and noise analyses and printed a
'noisephase' line with beta = 1.31; at another point the P1 operating point converged to a
second solution with the outputs 0.5 V high, which the deck's check did catch.

**Cause.** After a failed `op` the check's `let rat = ...` failed too, so `rat` kept no value
and the `if` that guards the noise runs fell through to its else branch. The start itself:
the bias core's zero-current state and the integrators' DC laws through 1e12 H inductors.

**Fix.** The deck sets rat = 0 and cmm = 1000 before each `op`, so a failed one prints ERROR
and no noise file. benches/int_ac.inc (noise and stab) gives the started bias state and the
integrators' pins their working points as .nodeset and 1e14 ohm from every node to ground;
with it every point converged, and the stab figures of the current design are unchanged
(pm_dm1 86.0, pm_cm1 66.7, pm_dm2 84.7, pm_cm2 67.9 deg, as in the previous CI run).
