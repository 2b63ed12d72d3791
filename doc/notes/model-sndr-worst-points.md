# model: peak SNDR at the last CI run's worst points, before and after the model's repairs

The two worst points of the last CI run's sndr_peak row, ff and ss at 85 C and 1.62 V, nominal and
three mismatch samples, on the current circuit (INT1 extracted from the drawn layout, the other
blocks schematic), 2026-12-24.

**Runs.** "Before": `signoff sim signoff/hiplet.toml model --corner ff --at vdd=1.62 --at temp=85
--samples 3 -j 2 --out build/sim-model-ff-before` at commit 14573e4 (the ss run of that pair
started after the model bench had been changed, so its ss figures below are the Python model of
14573e4, a copy of it by `git archive`, rerun on that run's own characterisation: on ff's nominal
this gives 78.740 dB, the run's own figure). "After 1" and "after 2": the Python model of the
commits that followed each item, rerun on the same characterisations (after 2 with OTA1's thermal
noise recomputed from the same noise files). "After 6": `signoff sim ... --samples 3 -j 2 --out
build/sim-model-ff` and `build/sim-model-ss` at commit a6e9b86, a new characterisation (with
items 4 and 5: the settling law's slew, INT2's measured ratios).

| stage | ff nominal | ff s1 | ff s2 | ff s3 | ss nominal | ss s1 | ss s2 | ss s3 | worst |
|---|---|---|---|---|---|---|---|---|---|
| before (2^16 samples, band from 78 Hz, old referral, best of three) | 78.740 | 78.722 | 78.744 | 78.829 | 79.016 | 79.400 | 79.265 | 79.186 | 78.722 |
| after 1 (2^18, band from 23.4 Hz) | 78.483 | 78.351 | 78.334 | 78.384 | 78.715 | 78.539 | 78.562 | 78.555 | 78.334 |
| after 2 (thermal from the P2 sample, (Cs + Ct)/Cs) | 79.061 | 78.944 | 78.989 | 78.988 | 78.971 | 78.891 | 78.962 | 79.015 | 78.891 |
| after 6 (grid of six draws; with 4 and 5) | 78.822 | 78.802 | 78.874 | 78.865 | 79.210 | 79.057 | 79.124 | 79.106 | 78.802 |

OTA1's in-band thermal noise: 26.4 to 26.5 uV at ff and 23.3 uV at ss with the old referral,
19.9 to 20.0 and 18.5 to 18.6 uV with the new ((Cs + Ct)/Cs 1.0845 at ff, 1.066 at ss).

**Budget lines at the worst point** (SNDR of the ideal loop with each term alone; before and after
1 and 2 one noise draw at the peak's amplitude, after 6 six draws at -3.5 dBFS):

| stage, point | ideal | + kT/C | + OTA1 thermal | + OTA1 flicker | + gain, offsets, ranges | + settling | all |
|---|---|---|---|---|---|---|---|
| before, ff s1 (-4 dBFS) | 84.69 | 82.78 | 80.98 | 81.91 | 83.60 | 84.69 | 79.48 |
| after 1, ff s2 (-4 dBFS) | 83.87 | 82.48 | 80.32 | 81.73 | 84.38 | 83.87 | 78.77 |
| after 2, ss s1 (-4 dBFS) | 83.87 | 83.06 | 82.06 | 81.04 | 84.69 | 83.98 | 79.83 |
| after 6, ff s1 (-3.5 dBFS) | 83.30 | 81.78 | 81.56 | 80.53 | 82.28 | 83.49 | 78.80 |
| after 6, ss s1 (-3.5 dBFS) | 83.30 | 82.08 | 81.61 | 80.07 | 83.56 | 83.17 | 79.04 |

After 6 the "gain, offsets, ranges" line holds INT2's measured ratios (b2 0.1216 at ff, 0.1277
at ss, against the plan's 0.125; c2_int 1.47 and 1.45 against 1.375) and costs 1 dB at ff; the
settling line now slews (7.0 V/us at ss, 10.3 at ff) and stays within the draws' spread of the
ideal loop. The row sndr_peak (78 dB) is met at every point; sndr_peak_margin (80 dB) is missed
at every point, by 1.2 dB at the worst.

**Run time a model run** (after 6, the bench's own count, -j 2 on the shared 8-core machine):
53.6 to 68.6 s in all; integrators' deck 25.5 to 34.7 s, comparator's deck 7.8 to 12.4 s
(12 to 15 s before its cut), model 19.6 to 24.3 s.
