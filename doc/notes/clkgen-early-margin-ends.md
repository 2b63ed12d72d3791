# hiplet_clkgen: early-phase margin of 0.02 ns at the supply and temperature ends

**Seen.** `signoff sim signoff/hiplet.toml clkgen --corner tt,ss,ff --at vdd=1.62,1.98 --at
temp=-40,85` (2026-12-23, schematic, the first cut's delay cells): early time 2.018 ns at
ff/-40 C/1.98 V and 4.93 ns at ss/85 C/1.62 V against the 2 to 5 ns window (2.44 times
spread); gap 5.80 to 13.99 ns. The rows ran at the three corners only.

**Cause.** Each timed edge was the discharge of a gate capacitor by one long-channel NMOS
with its gate at vdd: its current grows with supply (about 1.45 times from 1.62 to 1.98 V at
ff/-40 C) and falls with temperature, so the fast end is cold and high supply and the slow end
hot and low supply. No choice of capacitor centres a 2.44 times spread in a 2.5 times window.

**Fix.** A second discharge path in each delay cell: copies of an NMOS diode fed by a new
bias output ibc (2 Iu of hiplet_bias, about 0.5 uA at tt) behind a switch that the long NMOS's
gate drives. Its current is flat with supply and rises with temperature (Iu of the
beta-multiplier is PTAT over a resistor). Tries, same command at ss and ff:
- cell E, 3 copies, long NMOS L 4 um: early 1.88 to 3.89 ns (2.07 times);
- cell E, 6 copies, L 8 um: 2.92 to 5.48 ns (1.88 times; the cold end now the slow one);
- plus cell E's input inverter PMOS 0.84 um (its pfet-limited rise was slow at cold and low
  supply) and its capacitor W 1 um: 2.43 to 4.54 ns; gap 5.99 to 14.45 ns;
- cell A the same way (6 copies, L 16 um): gap 7.56 to 14.26 ns (1.89 times);
- capacitors re-centred (cell A W 1.9 um, cell E W 0.88 um), final, at tt, ss and ff, both
  supply and both temperature ends: early 2.49 ns (ff/-40 C/1.98 V) to 4.66 ns (ss/-40 C/
  1.62 V), gap 7.02 to 13.37 ns, no runt, 3.66 to 4.66 uA with the bench's loads.
The clock generator rows now run at the supply and temperature ends (at = vdd 1.62/1.98,
temp -40/85 at every corner). The clkgen bench takes ibc from hiplet_bias (its own supply,
the started state as a nodeset, as the startup bench does).
