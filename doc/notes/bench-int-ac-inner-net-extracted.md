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

**Fix** (not made here: benches/int_ac.inc is shared by the noise and stab benches): reach the
gates by names that exist in both netlists, for example labels on the drawn cell's boosted
gate nets, or a law on a pin; the model takes whatever the fixture gives.
