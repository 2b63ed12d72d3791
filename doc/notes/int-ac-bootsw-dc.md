# int: AC bench operating point with bootstrapped switches

**Seen** (ad-hoc AC deck of hiplet_int1_core, tt, first try): the operating point drew 266 uA,
the outputs sat at 0.40 V and the folding nodes at vdd.

**Cause**: a bootstrapped switch has no DC state when on (its gate hangs on the boot capacitor),
so the bench sets each on switch's gate to in + 0.85 vdd through a 1e12 H inductor. The first
deck did this for every switch, on or off, so the CMFB refresh switches of both phases
conducted at once and tied the outputs to vcmo through the refresh path.

**Fix**: each gate-setting source is multiplied by the phase that turns its switch on
(ph1 or 1 - ph1); off switches keep their own pull-down. The operating point then gave 20.6 uA
and an output common mode of 0.752 V.
