# int: the dynamic CMFB converged by only 0.73 per cycle with Cr = Cc/2

**Seen** (ad-hoc transient of INT1 + INT2 with the comparator as INT2's load, tt, 1.8 V, 27 C;
10 reset cycles, then 14 cycles of a known x/y sequence): INT1's output common mode started
0.66 V above vcmo (the initial operating point leaves the CMFB control node wherever its
leakages put it) and was still 29 mV off after 10 cycles, 6.8 mV after 23; the error shrank by
about 0.73 per cycle with Cr = Cc/2.

**Cause**: each P1 shares Cr's charge with Cc in parallel with the NMOS sinks' gate
capacitance, so the refresh ratio is below Cr/(Cr + Cc) = 1/3 per cycle.

**Fix**: Cr = Cc in both integrators (INT1 0.5 pF, INT2 62.5 fF per side; Cr loads the outputs
only in P1, the holding phase). Rerun: 5.3 mV after 10 reset cycles, a steady offset of
+3.2 mV (INT1) and +4.1 mV (INT2) from then on. Every stab row still holds with Cr = Cc
(pm_cm1 72.8 deg, pm_cm2 69.9 deg worst over tt/ss/ff and their supply/temperature ends).
