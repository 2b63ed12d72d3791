# bench: the noise bench's first Cp/Cs left out the OTA's gate

**Seen** (noise bench, ad-hoc at tt, 1.8 V, 27 C, INT1 without kick capacitors, 2026-12-23):
Cp/Cs = 0.010 (Cp 6 fF), where the input pair alone has tens of fF of gate capacitance.

**Cause**: Cp was taken from the feedback factor v(s)/v(out) with the voltage injected at the
OTA gates (Tian's break). With that injection the gate sits at -v(out)/A, nearly at AC ground,
so the gate's current through the injection source barely loads the summing node, and the
ratio sees only the summing side's own capacitance.

**Fix**: the deck also reads the gate's capacitance from the injection source's current, and
Ci from a current injected into the summing nodes; Cp = Ci (1/b1 - 1) + Cg. Same run after the
fix: gate 91 fF, Ci 2400 fF, Cp/Cs 0.160.
