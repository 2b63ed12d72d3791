# model: the integrators' AC fixture stops a transient at its first step

**Seen.** A transient of benches/int_ac.inc (INT1 and INT2 static in P2, DC laws on the
loop-break pins through 1e12 H inductors) stopped with "Timestep too small; initial timepoint:
trouble with node ib2" at tt, 2026-12-24, at the default tolerances and at reltol 1e-4 and
1e-5, with trap and with Gear. With tolerances of reltol 1e-5 and the inductors lowered it
stopped at the step itself ("trouble with node xb.en_b").

**Cause.** The 1e12 H inductors: their companion resistance at the first time steps (2L/dt,
about 1e24 ohm at 1 ps) leaves the matrix nearly singular.

**Fix.** The step's transient alters every 1e12 H inductor of the fixture to 1e3 H first (in
the deck's .control; the file is unchanged, and the noise analyses that follow reload the
circuit with 1e12 H). At 1e3 H the laws are still open over the step: the summing-node law
passes under 1e-16 C in 1 us, 1e-4 of the step's charge (u1 drifts by 33 uV from 400 to
900 ns at tt). The transient runs at ngspice's default tolerances; reltol 1e-4 gave the same
step to 1 uV and the same time constant.
