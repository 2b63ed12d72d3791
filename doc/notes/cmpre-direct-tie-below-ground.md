# The common-mode preset's direct tie took vcmi and the summing nodes below ground

**Seen.** The first cut of hiplet_cmpre tied each integrator output to its CMFB control node
through a bootstrapped switch alone, from en's rise until clk_en. On the sleep bench (outputs at
vdd after a long power-down; INT1 extracted, the other blocks schematic; plain ngspice with
signoff's .spiceinit, 2026-12-24) the outputs fell from vdd to about 0.7 V within about 0.2 us
of en's rise, and vcmi went to -0.57 V at ss, -0.66 V at tt and -0.61 V at ff, the summing nodes
to -0.61, -0.71 and -0.69 V, below -0.2 V for 0.12 to 0.22 us: the junctions of the switches on
those nodes were forward-biased, against the rule that the summing node stays above -0.2 V
(architecture, section 2). The circuit before the preset never took them below 0.016 V.

**Cause.** Closing the switches shares each output's charge (at vdd) with the control node (near
0 V): the control node jumps far above the sinks' threshold and the sinks, which need no bias
current to conduct, pull the outputs down at tens of uA until the two meet near the sinks'
balance. The charge that leaves the outputs through Ci (2.4 pF a side in INT1, 0.5 pF in INT2)
comes from the summing nodes, tied to vcmi in reset, and vcmi's buffer does not yet run (the
bias starts after en) and can source only its 8 Iu (about 2 uA at tt) once it does.

**Fix.** The pull is paced by a copy of the bias current (blocks/README.md, hiplet_cmpre): each
output reaches the control node through a limiter whose gate follows the control node plus the
Vgs of a unit carrying a known share of the copy, and the copy charges the control node from
vdd. Nothing moves before the bias runs; then the outputs fall at the copy over Cc, as vcmi's
buffer starts (INT1's common mode from vdd to within 0.1 V of its end in about 0.5 us at ff, 1 us
at tt and 2 us at ss after en's rise). The lowest voltage of vcmi and the summing nodes over the sleep run
(the bench's v_min) is then the operating point's 0.016 V at every corner
(doc/notes/int-cm-wake-from-vdd.md gives the runs).
