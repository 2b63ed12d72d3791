# int: INT1's summing node fell to -0.25 V at the start of P2

**Seen** (settle bench, ad-hoc at tt, 1.8 V, 27 C, vcm 0.90 V, first cut with Cc = 0.2 pF):
for the step x = -FS, y = +1 the n-side summing node fell to -0.252 V and u1 moved 0.70 V the
wrong way before settling (t_settle 272 ns).

**Cause**: the load on INT1's outputs in P2 was only about 0.6 pF (Cc 0.2 pF plus the bottom
plates of Ci1 and Cc), so Ci1 in series with it left the summing node a small capacitance
against the 0.9 V move of Cs1's bottom plate: 0.9 x 0.6 / (0.6 + Cin + Ci1 CL/(Ci1+CL)).

**Fix, first step**: Cc raised to 0.5 pF per side. Cc is a differential load too (the CMFB
control node is a virtual ground for differential signals). After it (ad-hoc, vcm 0.90 V):
summing-node minimum -0.186 V (tt), -0.192 V (ss, 1.62 V, -40 C), -0.177 V (ff, 1.98 V, 85 C),
wrong-way kick 0.52 to 0.55 V, t_settle 314 to 324 ns. But the full bench (`signoff sim ...
settle --corner tt`) showed -0.22 to -0.26 V at input common mode 0.95 V, where OTA1's input
common mode settles 50 mV lower (0.22 V) and the n-side bottom plate moves 0.95 V.

**Fix, second step**: a 0.25 pF MIM from each summing node to vss (the kick limiter in the
netlist), beta 0.75 -> 0.70. Final figures (settle bench, worst of vcm 0.85/0.90/0.95 V, every
supply/temperature end): vsum_min_v -0.182 V (tt), -0.199 V (ss, at -40 C, 1.98 V; -0.180 V at
85 C), -0.166 V (ff); kick 0.44 to 0.48 V; t_settle_ns 382.6 (tt), 414.0 (ss), 348.0 (ff).
The margin to -0.2 V stays small; a vcmi nearer 0.3 V would widen it.
