# Power-down current read from a false operating point at ss/85 C/1.98 V

Seen: the pd bench gave i_pd_ua = 0.664 uA at ss/85 C/1.98 V (CI run on a fresh clone,
2026-12-23, INT1 extracted), more than at ff (0.281 uA), although ss leaks less. The
sequencer's library part was as at ss/1.62 V (0.178 uA, ss 100 C Liberty); the transistor part
was 0.486 uA against 1 to 3 nA at every other point. `signoff sim signoff/hiplet.toml pd --corner
ss --at vdd=1.98 --at temp=85` gives the same.

Cause: the bench. The operating point with en low failed Newton and dynamic gmin stepping there
(a fragile start: with signoff's ngspice set-up less its HSPICE-compatible mode, gmin stepping
found the right point), and true gmin stepping ended on a false solution: the sequencer's
outputs at mid-rail (clk_en, rst, valid at 0.93 V), the bias resistor chain at vdd, 0.18 A from
vdd. From that start the transient decays slowly: 15 uA at 0.5 us, 3.6 uA at 2 us, 0.63 uA over
cycles 5 to 8 and 0.36 uA over cycles 9 to 12. With a 0 V source in each block's supply (an
ad-hoc copy of the run), 0.468 uA of the 0.486 uA window average is INT1's: its PMOS reference
diode XMPD has no current in power-down, so its gate pb (1.20 V at 5 us, 1.26 V at 11.7 us, vdd
1.98 V) climbs towards vdd only by the diode's own subthreshold current, and the tail and top
current sources on pb (XMT*, XMSp*, XMSn*) mirror it; INT2 draws 0.016 uA the same way. From the
true operating point that node is already at its leakage level.

Fix (benches/pd.sp, benches/pd_leakage.py): the operating point now starts from the macro's
power-down state on hiplet_top's own nets (.nodeset of clk_en, rst, valid, bias_ok, clk_seq, ib1,
ib2 at 0 and rst_b at vdd) with itl1 = 1000; Newton then converges directly at ss/85 C/1.98 V.
The deck also prints the averages over the first and last 3 cycles of its window, and the post
script refuses a figure unless they agree within 10% plus 1 nA (the false start gave 0.628 against
0.356 uA), so such a start now fails the row instead of reading high; tests/test_pd_leakage.py
covers it.

After the fix (`signoff sim signoff/hiplet.toml pd --corner tt|ss|ff --at vdd=1.62,1.98 --at
temp=85`, 2026-12-23, INT1 extracted): i_analog_ua 0.0010 to 0.0026 uA everywhere; i_pd_ua
0.0359/0.0362 (tt), 0.1795/0.1799 (ss), 0.2803/0.2809 uA (ff) at 1.62/1.98 V. The worst is ff at
1.98 V, 0.281 uA, nearly all the sequencer's library leakage (0.278 uA); the stretch goal
(0.2 uA) stays missed at ff.

Left as it is, for the record:
- The Liberty reading is right (largest state value of each cell, over the Liberty's nominal
  voltage), but the kit's ss 100 C Liberty leaks five times its tt 100 C one (dfrtp_1: 14.6 nA
  against 2.6 nA at 1.6 and 1.8 V); that is the kit's data.
- The Liberty of each process is at 1.60 V (ss) or 1.80 V (tt): at 1.98 V it is no upper bound
  in supply. The transistor part of the same bench grows 1.26 to 1.32 times from 1.62 to 1.98 V;
  the same factor on the ss library part would give about 0.23 uA, still below ff's 0.281 uA.
- After a real fall of en (not this bench), INT1's pb starts near its active level and climbs by
  the same subthreshold current: the macro draws a decaying current of tenths of a microampere
  for some 10 us after power-down starts (0.36 uA at 9 to 12 us from the false start above).
