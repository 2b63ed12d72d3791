# bench: int_ac.inc's DC laws on inner gates miss the extracted first integrator

**Seen** (while reusing benches/int_ac.inc for the model's characterisation, 2026-12-24). The
fixture sets the gates of the bootstrapped switches that are on in a phase through 1e12 H
inductors on inner nets named by hierarchy: `x1.xsrpo.g`, `x1.xsrno.g` (INT1's CMFB refresh,
output side, in P1) and five of INT2's. In the extracted hiplet_int1 (one flat subcircuit) those
gates are `xsrpo_g` and `xsrno_g`; `x1.xsrpo.g` names no net there, so ngspice makes a new
dangling node and the law drives nothing. An operating point of the fixture in P1 at tt (the
model bench's header and netlist, hiplet_int1 extracted): v(x1.xsrpo.g) = 2.281 V (the law's
u1p + 0.85 vdd, on the dangling node), v(x1.xsrpo_g) = 1.730 V (the real gate), u1p = 0.751 V:
the switch is on with about 0.98 V of gate drive in place of 1.53 V. INT2 (schematic) is
reached as meant (v(x2.xsrpo.g) = 2.277 V).

**Effect.** Only P1 runs of the fixture with the extracted INT1: the noise bench's P1 feedback
factor, gate and integrating capacitances and P1 noise, the stability bench's P1 loops, and the
same analyses inside the model's characterisation (model/characterise.py runs the noise
bench's .control). Not measured here how much each figure moves.

**Fix.** The noise and stab decks as signoff writes them hold benches/int_ac.inc's text with
the extracted cell's names flattened (read in their run.sp of 2026-12-25: `Lb0 db0 x1.xsrpo_g`).
The model's characterisation deck is written by model/characterise.py from the file itself, so
it does the same: int_deck renames each law's x1.INST.NET to x1.INST_NET where the run's
hiplet_int1 is one flat cell holding that net (inner_net_names; tests in
tests/test_characterise.py), and leaves INT2's schematic names and the laws on pins as they are.

**Seen again** (CI on a fresh clone of ee36a61, 2026-12-25): at ff/-40 C/1.62 V, mismatch sample
3, the characterisation's P1 gate capacitance came out -318 fF (the noise post's range check
stopped it), and at ff/85 C/1.98 V, sample 3, the step's transient stopped on its last timepoint
("timestep too small", node ib2); the two output-side gates, left floating, sat at 1.41 and 1.31 V
instead of u + 0.85 vdd, at levels set by the node shunt. With the renaming both points
characterise (P1 gate capacitance 136.3 fF against 136.3 fF in P2; the step runs to its end),
and so do four more points of that run (ff/-40 C/1.62 V samples 1 and 2, ff/85 C/1.62 V sample
3, ss/-40 C/1.62 V sample 1), each run alone with signoff's .spiceinit.
