# pd: a false operating point again once the bootstrapped phases were in the integrators

**Seen.** `signoff run signoff/hiplet.toml` in the work tree (2026-12-25), after hiplet_bootph
went into both integrators: i_powerdown gave no value at ss/85 C/1.62 V; benches/pd_leakage.py
refused the run because the vdd current had not settled (0.598 uA over the first counted cycles,
0.340 uA over the last, bound 0.061 uA). The other five points settled.

**Cause.** The operating point, as in doc/notes/pd-false-operating-point-preset.md: the start
from the bench's nodesets failed, gmin stepping completed on a false point, with the integrators'
outputs at 0.29 V (a long power-down leaves them near vdd), vcmi at 0.15 V and the bias's
resistor string part-way, and the transient relaxed from there over the whole run (u1p from
1.11 V at 4.9 us to 0.86 V at 12 us, vcmi from 0.63 to 0.45 V). Read on a copy of the run's deck
with all nodes saved and signoff's ngspice settings (ngbehavior hsa); without those settings the
same deck found the right point, so which point gmin stepping reaches here hangs on small things.
A keeper on the new cell's only node that floats in power-down (the boot capacitor's bottom
plate, held at vss on ph_b through W 0.42, L 4 um) did not change it; it was taken out again
(14 fF on each early phase's complement, 0.17 uA at typical, and the plate rests 30 to 60 mV
above vss on the off-state leakages without it: an operating point of the cell at 85 C).

**Fix.** The bench's start also holds the integrators' outputs at vdd and vcmi, vcmo and
vcmfb_ref at 0 V. On the copy the operating point then converged without gmin stepping and the
run settled (1.29 nA, early and late within 0.03 nA); `signoff sim signoff/hiplet.toml pd -j 5`
(2026-12-25, all six points, the cell without the keeper): every run settled (early and late
within 0.06 nA), i_pd_ua 0.0361 to 0.2814 uA (0.2814 at ff/85 C/1.98 V).
