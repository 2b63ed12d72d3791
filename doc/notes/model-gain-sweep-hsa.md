# model: points of the OTA gain sweep land off the curve under signoff's ngspice settings

**Seen.** The model's gain characterisation (model/characterise.py: INT1 and INT2 in a static
P2 from benches/int_ac.inc, each OTA's loop closed at u = U by series sources on the loop-break
pins, `.dc` of U from 0 to +-1.2 V) run by `signoff sim signoff/hiplet.toml model --corner ss
--at vdd=1.62 --at temp=85`, 2026-12-24: at U = -0.3, -0.5, -0.7 and +0.4, +0.9 V the
operating point sat 3.5 to 120 mV short of U (virtual-ground error 3.5e-3 to 2.5e-2 V, against
7e-5 to 4e-4 V at the points beside them). The first version took the output range to end at the
first such point (u1_range 0.2 V) and gave a peak SNDR of 33.8 dB. The same deck run by hand
(no .spiceinit) gave a clean curve.

**Cause.** signoff's .spiceinit sets `ngbehavior=hsa`. Under it every point of the sweep
fails its first Newton iteration and restarts with dynamic gmin stepping (52 gmin-stepping runs
for 26 points, against 12 by hand), and gmin stepping sometimes ends on a nearby solution of
the circuit's floating nodes (capacitor-only nodes of the static switches, held by rshunt
only). Finer steps (0.025 V) made it worse (17 of 49 points off); reltol 1e-4 or 1e-6, itl2 =
500, KLU, or no .nodeset did not remove it (each tried by hand with signoff's .spiceinit,
2026-12-24). Where the points converge, the curve also varies by up to about 5 % between those
settings (for example e at -0.7 V: 1.913e-4 or 2.022e-4 V).

**Fix.** The deck takes an operating point at each of 13 levels (U = 0, +-0.3, +-0.6, +-0.8,
+-0.9, +-1.0, +-1.1 V) in place of the 25-point sweep: each point costs the same gmin stepping
either way (about 1.3 s), and the sweep took 32 to 37 s of the 50 to 70 s model run at
ss/85 C/1.62 V (ngspice's rusage, 2026-12-24); with 13 levels the run took 48 s. Points are
closest where the range ends. model/characterise.py's gain_table drops a point whose distance
from the offset is larger than that of a point further out on the same side (the error grows
with |u|), fails the run when more than 6 of an OTA's 13 levels are dropped or fewer than 3 are
kept on a side, and prints the count for both OTAs (sweep_dropped: 2 in that run; 0 to 5 in
the eleven runs of 2026-12-24, about one level in eleven off the curve, so that a limit of 3 an
OTA would have failed a few of CI's 25 runs). The output range is the outermost kept level on each side
within which the incremental gain stays at or above 100; the smaller side is used. Tests:
tests/test_characterise.py (points off the curve alone or two together dropped; seven fail;
a missing or repeated level fails).

**Still open.** The range is found to 0.1 V only, and a dropped level next to the range's end
moves it to the level before. The 5 % spread of the curve does not move the model's figures
(72 dB of gain; the leak a1/A is 60 times under pi/OSR).
