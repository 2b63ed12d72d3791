# int: INT1's summing node fell to -0.25 V at the start of P2

**Seen** (settle bench, ad-hoc at tt, 1.8 V, 27 C, vcm 0.90 V, first cut with Cc = 0.2 pF):
for the step x = -FS, y = +1 the n-side summing node fell to -0.252 V and u1 moved 0.70 V the
wrong way before settling (t_settle 272 ns).

**Cause**: the load on INT1's outputs in P2 was only about 0.6 pF (Cc 0.2 pF plus the bottom
plates of Ci1 and Cc), so Ci1 in series with it left the summing node a small capacitance
against the 0.9 V move of Cs1's bottom plate: 0.9 x 0.6 / (0.6 + Cin + Ci1 CL/(Ci1+CL)).

**Fix**: Cc raised to 0.5 pF per side (Cr 0.25 pF = Cc/2). Cc is a differential load too (the
CMFB control node is a virtual ground for differential signals), so no separate load capacitor
is needed. After: summing-node minimum -0.186 V (tt), -0.192 V (ss, 1.62 V, -40 C), -0.177 V
(ff, 1.98 V, 85 C); wrong-way kick 0.52 to 0.55 V; t_settle 314 to 324 ns at those three points
(vcm 0.90 V). The summing-node margin to -0.2 V is small: a larger vcmi (0.3 V) would widen it.
