# hiplet_bootsw: the boosted gate drooped while the switch was held on

**Seen.** Plain-ngspice transient at ff/85 C/1.98 V (project model set), hiplet_bootsw held on
for 49 us with in at 0.75 V (as a reset short is held through the wake-up and power-down):
the gate g fell from 2.483 V at 1 us to 2.138 V at 49 us and Ron rose from 1.14 kohm to
1.58 kohm.

**Cause.** While on, the boot capacitor's top plate ct sits at in + ~0.9 vdd and is only held
by its charge. The top-plate precharge PMOS Mct (gate at g = ct, so Vgs = 0) was at L = 0.15 um,
where pfet_01v8 leaks nA at ff/85 C (see bootsw-pfet-short-channel-leakage.md); it drained ct
towards vdd.

**Fix.** Mct and the x pull-up Mxu at L = 0.35 um. The same run then gave g = 2.478 V at 1 us and
2.468 V at 49 us (Ron 1.148 to 1.155 kohm); at ss/-40 C/1.62 V, 2.252 to 2.250 V. The switch
bench (Ron in the second on phase, after a real off phase) still gives ron_boot_max_ohm =
1464 ohm at ss.
