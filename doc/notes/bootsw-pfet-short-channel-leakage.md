# switch bench: a PMOS refp switch at L = 0.15 um leaks 150 nA at ff/85 C

**Seen.** Plain-ngspice operating points at ff/85 C/1.98 V (project model set), pfet_01v8 with
Vgs = 0 and 1.98 V across: W = 1, L = 0.15 um: 57 nA; W = 4, L = 0.15 um: 147 nA; W = 0.42,
L = 0.15 um: 3.7 nA; W = 1 um at L = 0.18, 0.2, 0.25, 0.35 um: 1.4 nA, 130 pA, 4.5 pA, 2.9 pA.
nfet_01v8 W = 1 um: 48 pA at L = 0.15 um, 6 pA at L = 0.18 um. The first representative refp
switch of benches/switch.sp was a pfet_01v8 W = 4, L = 0.15 um.

**Cause.** The kit's short-channel pfet_01v8 model has a steep threshold roll-off at minimum
length: at L = 0.15 um it is nearly a depletion device when hot and fast.

**Fix.** The bench's refp PMOS is W = 8, L = 0.25 um (Ron 1.92 kohm at ss/-40 C); in
hiplet_bootsw every PMOS that holds a voltage while it is off (Mtg, and after
bootsw-hold-droop.md also Mct and Mxu) has L = 0.35 um, and the main switch L = 0.18 um. Any PMOS at vdd that is off in power-down anywhere in the macro should
have L >= 0.25 um.
