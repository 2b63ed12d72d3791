# bench: the rewritten settle deck printed an 18 ns settling time for no step

**Seen** (first ad-hoc form of the settle bench biased by hiplet_bias, ss, 1.62 V, -40 C,
2026-12-23): t_settle 18.2 ns, step 0.18 mV instead of -0.45 V.

**Cause**: the DAC-select sources had lost their 50 ohm resistors to dp/dn, so the select nets
floated near 0.38 V, no reference switch conducted and u1 never moved; the measurement took the
last time u1 left a band around a value it never left.

**Fix**: the resistors restored; the measurement (benches/measure_settle.inc) prints no figure
unless the step is within 10 % of -0.45 V (tests/test_settle_measure.py has the no-step and
wrong-sign cases).
