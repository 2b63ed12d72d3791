# model: the settling law's slew rate was the kick's slope, so it never slewed

**Seen.** model/characterise.py took the slew rate as the steepest 4 ns slope of INT1's
full-scale step (the DAC selects swapped in a static P2). At tt (the dc run's characterisation,
2026-12-24) that slope is the wrong-way kick at the swap, 39.8 V/us: u1 falls to -308 mV in
about 20 ns before it turns towards +449 mV. With tau 25.6 ns, slew x tau was 1.0 V, above the
largest step of conversion (0.34 V), so the law never slewed and the budget's "+ settling" line
equalled the ideal loop (design review, lesser points after R24).

**Cause.** The kick is the summing node's jump through the bottom plates' swing, not the OTA
slewing; its slope says nothing of the OTA's current.

**Fix.** recovery_slew: the chord of the recovery, from the furthest point the wrong way (the
kick's extreme; the start if there is none) towards the end, between 10 % and 40 % of that
distance (the linear part starts slew x tau before the end, 0.2 to 0.26 V of the 0.75 V
recovery). On the step files of the runs of 2026-12-24: tt 7.74 V/us (was 39.8), ss 85 C
1.62 V 7.00 (was 34.7), ff 85 C 1.62 V 10.4 (was 42.0); the kick time the law leaves over falls
from 82/84/55 ns to 70/75/48 ns. Tests (tests/test_characterise.py): a synthetic step with a
0.3 V kick in 10 ns (30 V/us, the steepest slope) and a recovery at 8 V/us reads 8 V/us within
3 %, 5 and 12 V/us read as such, and the kick time is what the kick cost.

**Still open.** With 7 V/us and tau 33 ns the knee is 0.23 V: the largest steps (0.34 V) now
slew for about 15 ns and still settle within the 398 ns left of P2; the settling term stays
small in the SNDR.
