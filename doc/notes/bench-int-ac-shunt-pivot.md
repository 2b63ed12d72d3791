# Integrators' AC benches: a node shunt under the solver's pivot tolerance

**Seen** (the project's CI run of dd2b25a, 2026-12-25, exit 1 after 3147 s): the model bench gave no value at
three of its 24 points; at ff/-40 C/1.62 V, mismatch sample 2, its characterisation deck
(model/characterise.py on benches/int_ac.inc) stopped with "source stepping failed; Transient op
started; op simulation(s) aborted". A rerun of that point alone (`signoff sim
signoff/hiplet.toml model --corner ff --at temp=-40 --at vdd=1.62 --samples 2`) did the same: the
gain sweep's operating point at U = 0.8 V failed, and the one at U = 0 came back with
v(u1p) - v(u1n) = -6.96 mV against v(g1p) - v(g1n) = +1.62 mV, though the deck's loop law makes
the two equal at U = 0: not a solution at all. The converged points were off the law by a few
microvolts too. In a CI run of the same commit that was cut short, the stab bench's first
operating point (P2) failed without mismatch at ff/-40 C at both supplies and at ss/85 C/1.62 V,
and at ss/85 C/1.62 V the bench still printed phase margins: its check of the operating point
read variables that the failed `let` lines had left empty, and fell through as passed.

**Cause.** benches/int_ac.inc put 1e14 ohm (1e-14 S) from every node to ground, under ngspice's
pivot tolerance (pivtol, 1e-13): the sparse solver will not take so small an entry as a pivot,
and a node held by little more than that shunt (the switched-capacitor plates and the hiplet_bootph
cells' inner nodes between off switches, at -40 C where the junctions leak least) leaves the
matrix near singular. The bootstrapped phases of the CMFB's control-side switches, and their
width of 0.84 um, added such nodes; before them every point converged.

**Fix.** `.options rshunt=1e12` (1e-12 S, above the pivot tolerance) in benches/int_ac.inc. On
the failing decks, alone (2026-12-25, with signoff's .spiceinit): every operating point of the
stab deck converged in both phases at ff/-40 C/1.62 V, ff/-40 C/1.98 V and ss/85 C/1.62 V, and
every point of the gain sweep at ff/-40 C/1.62 V, sample 2, lies on its loop law. A pivot
tolerance of 1e-15 with the 1e14 shunt mended the gain sweep but not the stab deck's P2 operating
point; gmin 1e-15 mended both but moved INT1's common mode in P2 at ff/-40 C/1.98 V from 3.50 to
4.72 mV, away from every other solution; itl1 500 mended neither. The stab bench now presets its
operating-point figures (rat1, rat2 to 0, cm1, cm2 to 1000 mV) before each `op`, as the noise
bench does (doc/notes/bench-noise-op-start.md), so a failed one prints ERROR and no margin.

**Runs after the fix** (`signoff sim signoff/hiplet.toml BENCH --corner C --at temp=T --at
vdd=V`, 2026-12-25, INT1 extracted): model at ff/-40 C/1.62 V, peak SNDR 79.93 dB in sample 1 (79.99 dB before
the fix) and 80.03 dB in sample 2 (no value before); stab at ff/-40 C/1.62 V, pm_dm1 85.5, pm_cm1 69.6, pm_dm2
84.7, pm_cm2 74.4 deg, and at ss/85 C/1.62 V 87.9, 69.6, 85.8, 74.3 deg; noise at ff/85 C/1.98 V,
19.80 and 26.26 uV, as with the 1e14 shunt and a 1e-15 pivot tolerance.

**CI after the fix** (`.ci/run` on a fresh clone of ee36a61, 2026-12-25, exit 1): the stab
bench printed its margins at all 12 points (pm_dm1 85.2, pm_cm1 68.5, pm_dm2 84.6, pm_cm2 72.9
deg at worst) and the model characterised ff/-40 C/1.62 V, sample 2; two other points of the
model's 24 failed (ff/-40 C/1.62 V and ff/85 C/1.98 V, sample 3), from a second cause: the
characterisation deck's DC laws on INT1's output-side CMFB gates missed the extracted cell's
nets (doc/notes/bench-int-ac-inner-net-extracted.md, where its fix is). With 1e14 ohm the first of
those two points characterised, with 1e12 or 1e13 ohm it did not: the floating gates' level
followed the shunt.
