# hiplet_clkgen: delays too long, then too spread across corners and crossings

**Seen (1).** First cut of `blocks/hiplet_clkgen.spice` (delay cells: long NMOS W 0.42 um,
L 8 um, into MIM capacitors of about 32 fF (gap cell A) and 23 fF (early cell E); drivers
PMOS 6 um, NMOS 2.4 um). Clock-generator bench (the deck that became `benches/clkgen.sp`),
ad-hoc ngspice runs: gap 12.7 ns at tt, 18.6 ns at ss/-40 C/1.62 V, 9.8 ns at ff/85 C/1.98 V;
early time 9.0, 12.6 and 7.2 ns, against windows of 5-15 ns and 2-5 ns.

**Fix (1).** The delays were centred on the geometric middle of their windows (cell A MIM
2.5 x 2.5 um at L 8 um, cell E MIM 2.2 x 2.2 um at L 4 um; drivers PMOS 4.5 um, NMOS 1.8 um).
`signoff sim signoff/hiplet.toml clkgen --corner tt,ss,ff`: gap 8.5 / 12.5 / 6.5 ns, early
3.1 / 4.3 / 2.4 ns, all inside.

**Seen (2).** The same design at the crossings (`--corner ss,ff --at temp=-40,85 --at
vdd=1.62,1.98`): the fastest case is ff at -40 C and 1.98 V (not ff at 85 C): gap 5.07 ns and
early 1.76 ns, below 2 ns.

**Cause (2).** From ss/-40 C/1.62 V to ff/-40 C/1.98 V the delays move by 2.4 times: the
long NMOS current grows faster than the supply, and the MIM capacitor moves with the cap
corner (45 fF at ff against 61 fF at ss for the same 5 x 5 um plate, ad-hoc .ac run), in the
direction that adds to the spread. An RC cell (res_high_po into a MIM, rising edge into an
inverter) was tried and was no better (2.2 times): R moves 1.25 times and the MIM 1.35 times.

**Fix (2).** The delay capacitors became nfet gate capacitors (W 2.4 um and 1.33 um, L 1 um),
whose value falls with the thicker oxide of the slow corner and partly offsets the slower
NMOS (spread 2.4 to 2.0 times at the two cold ends). At the crossings the slowest case then
was ss/85 C/1.62 V (early 5.17 ns, 2.53 times the fastest, more than the 2.5 times of the
window). Ad-hoc runs at ff/-40 C/1.98 V and ss/85 C/1.62 V showed that the pfet-limited rise
in cell E's input inverter moves against the long-NMOS spread (PMOS 2.5 um: 2.59 times;
0.84 um: 2.53; 0.42 um: 2.44), so that inverter's PMOS is 0.42 um and the capacitor was
re-centred to 1.33 um. Final, `signoff sim signoff/hiplet.toml clkgen --corner ss,ff --at
temp=-40,85 --at vdd=1.62,1.98` and `--corner tt,ss,ff`: gap 5.80 ns (ff/-40 C/1.98 V) to
13.99 ns (ss/85 C/1.62 V), 9.18 ns at tt; early 2.02 ns (ff/-40 C/1.98 V) to 4.93 ns
(ss/85 C/1.62 V), 3.22 ns at tt. Every case is inside, but the early time has only 0.02 ns
and 0.07 ns of margin at those two ends: a delay that tracks supply and temperature better
(for example a stage starved from hiplet_bias) would be the next step, and mismatch has not
been run.
