# Active current: 48.4 uA against 50 uA after the corner repairs

**Seen.** `signoff sim signoff/hiplet.toml dc --corner tt -j 1` (2026-12-23, extracted
hiplet_int1 and hiplet_bootsw, the rest schematic): i_active_ua = 48.39, against 37.6 uA in
the first cut; ones_density 0.755 (met). The run took 9 min 37 s alone.

**Cause.** OTA1 was resized for the slow, cold bias current (design review R10): 26 tail
units, 17 top-source and 14 sink units a side, about 29.7 uA of INT1 supply at tt on the
extracted cell (int1_cm bench) against the plan's 18 uA; the clock generator's starved delay
paths add ibc (0.5 uA) and a little switching current.

**Fix.** None yet: the row is met with 1.6 uA of margin. The settle row has about 20% margin
on the extracted cell at its worst corner (360 ns against 450 ns; 10% asked), so OTA1's
units could be trimmed back by a few units in the next step if the margin on current is
wanted; that change goes through the layout script's unit counts and LVS.

**Later.** After the bootstrapped switch gained its gm pull-up and isolated p-well
(bootsw-cascode-stress.md), the CI run on commit b64e007 (2026-12-23, `.ci/run` on a fresh
clone, INT1 and the switch extracted) gave i_active_ua = 48.60 at tt: 0.3 uA more; 1.4 uA of margin. The
cause is not separated by a run; the likely one is the switched charge of the gm node, which
now swings to vdd, and of the p-well's capacitance in each switch of the macro.
