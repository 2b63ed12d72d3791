# int: gm >= 75 uS does not fit the 18 uA budget of INT1

**Seen** (ad-hoc DC runs of a single pfet_01v8 at 4.2 uA, source at the pair's level, tt/ss/ff):
gm saturates at about 72 uS (tt), 90 uS (ss, -40 C), 65 uS (ff, 85 C) whatever the size
(W/L from 24 to 80): the kit's PMOS subthreshold slope gives at most about 17 uS per uA at 27 C.

**Cause**: with a tail of 8 uA (4 uA per side) the pair cannot reach 75 uS at tt.

**Fix**: the tail is 19 units (8.8 uA at tt, 4.4 uA per side, gm 75 uS with W = 40 L = 0.5),
the top sources 12 units each (5.6 uA, 0.63 of the tail) so that the sinks are 10 replica
units per side. INT1 draws about 21 uA at tt instead of 18 uA (the plan's total of 31.5 uA
becomes about 35 uA, against the 50 uA row).
