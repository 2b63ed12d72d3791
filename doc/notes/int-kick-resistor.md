# int: INT1's summing node fell below -0.2 V once the OTA was enlarged

**Seen** (settle bench with the macro's bias, ad-hoc ngspice at ss, 1.98 V, -40 C, input common
mode 0.95 V, schematic, 2026-12-23): with the larger OTA of int-settle-real-bias.md and the
0.25 pF kick capacitors, vsum_min -0.206 V against the plan's -0.2 V rule. A kick capacitor of
0.33 pF gave -0.193 V (13 mV for 80 fF), and it raises the summing node's Cp/Cs, which the
OTA's sampled noise grows with (design review R13).

**Cause**: at the start of P2 each Cs1 bottom plate moves by up to 0.95 V within about 1 ns,
far faster than the OTA can answer, so the summing node takes the capacitive share of the
step, Cs1 over the node's total capacitance (about 0.45 of it).

**Fix**: a 20 kohm res_high_po resistor (w 0.35 um, l 19 um) between each Cs1 bottom plate and
its reference switches, and no kick capacitor. The bottom plate then moves over about 10 ns
and the OTA takes part of the charge meanwhile. Ad-hoc runs at the same corner, ideal resistor
and no kick capacitor: 16 kohm -0.184 V, 20 kohm -0.173 V; with the poly resistor (23 kohm at
ss): -0.164 V, and -0.121 V at ff/-40 C/1.98 V. Settling costs about 2 ns a kohm (ss/-40 C/
1.62 V), which the larger tail covers; the phase margins hold (stab bench, tt and ss: pm_dm1
88 deg or more, pm_cm1 69 deg or more).
