# hiplet_bias: the replica-tail comparator had no margin on either side

**Seen.** (1) The replica tail (one PMOS unit) against an NMOS copy of 0.95 Iu: at tt/-40 C/
1.98 V and ss/-40 C/1.98 V the operating point had rd at 0.76 V (balance), bias_ok low and the
block at 6.5 uA instead of 3.9 uA (the rd inverter conducting). With 0.93 Iu bias_ok rose
everywhere, but bias_ok_early_v was only +0.010 V at ff/85 C. (2) A 70 mV headroom resistor Rm
in the replica with an Iu/2 sink: bias_ok_early_v = -0.05 to -0.19 V at all twelve points;
at tt/85 C/1.62 V bias_ok rose at vdd = 0.98 V, where the replica tail had 45% of its final
current.

**Cause.** (1) pfet_01v8 at L = 4 um still changes its current by 1 to 3% per 100 mV of Vsd, so
the tail-to-reference ratio moves by several percent with supply and temperature; a threshold
near 0.95 cannot be both reached and safe, even before mismatch. (2) At 1 V the core itself
was starved (its Mn2 in triode): the replica compared its tail with a reference that was just as
low, so it passed with the bias current at half its final value.

**Fix.** The replica keeps Rm (55 to 70 mV of extra headroom, so it loses current later than
OTA1's stage) with a 0.77 Iu sink, and bias_ok also needs rx: a PMOS copy of the core current at
1/3.6 against a saturated replica of Mn2 at 1/4, high only when the core is regulated. All
twelve points then gave bias_ok_early_v = +0.030 to +0.042 V, and six mismatch draws at
ss/-40 C (1.62 and 1.98 V) kept rd and rx high at the operating point.
