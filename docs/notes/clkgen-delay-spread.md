# hiplet_clkgen: first-cut delays too long, and their spread across corners

**Seen.** First cut of `blocks/hiplet_clkgen.spice` (delay cells: long NMOS W 0.42 um,
L 8 um, into MIM capacitors of about 32 fF (gap cell A) and 23 fF (early cell E); drivers PMOS
6 um, NMOS 2.4 um). Clock-generator bench (the deck that became `benches/clkgen.sp`), ad-hoc
runs: gap 12.7 ns at tt, 18.6 ns at ss/-40 C/1.62 V, 9.8 ns at ff/85 C/1.98 V; early time
9.0, 12.6 and 7.2 ns. The gap at ss and every early time were out of their windows (5-15 ns,
2-5 ns).

**Cause.** The estimate of the long-channel NMOS current was too high (L 8 um), and the
spread was larger than that NMOS alone (about 1.25 times from ss to ff): the receiving gate's
switching point (lower at ss, where the pfet is weak), the MIM corner and the fixed gate
delays in the path add to it; ss/ff came out at 1.9 for the gap and 1.75 for the early time.

**Fix.** Centred each delay on the geometric middle of its window, since the ratio is fixed:
cell A MIM 2.5 x 2.5 um at L 8 um, cell E MIM 2.2 x 2.2 um at L 4 um; drivers reduced to
PMOS 4.5 um, NMOS 1.8 um (edges still under 2.2 ns at ss) to save current. Rerun: gap 8.5 ns
(tt), 12.5 ns (ss), 6.5 ns (ff); early 3.1, 4.3, 2.4 ns. The early time has the least
margin at ff (0.44 ns above 2 ns).
