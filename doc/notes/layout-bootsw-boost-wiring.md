# hiplet_bootsw drawn: the wiring on the boosted gate divided the boost

**Seen.** `signoff sim signoff/hiplet_int1.toml switch --corner ss` on the extracted cell
(2026-12-23, first drawing: three rows, every net on metal3 tracks joined by metal4 spines):
ron_boot_max_ohm = 5051 ohm against 1400 ohm on the schematic (3000 ohm row). A plain ngspice
run of the same cell with in = 1.4 V gave g - in = 1.14 V in the on phase, 1.51 V on the
schematic.

**Cause.** The boost is vdd Cb/(Cb + C(g) + C(ct)). The extraction put about 16 fF of wiring on
g and 13 fF on ct (long tracks to spines on the cell's right side), against the schematic's
1 fF each: about 37 fF more beside Cb's 100 fF. Magic's junction areas cost nothing (a run with
the schematic's ad/as/pd/ps on the extracted devices gave the same gate voltage); a run with the
extracted capacitors removed gave the schematic's.

**Fix.** The cell redrawn as one row of islands with the boot capacitor above it: nets that sit
in both channels are joined by metal2 risers between islands, only the ports have spines, g
has the track next to the row in both channels, and the capacitor's plates drop straight to
the lower channel (cb by a metal2 stub between two islands, ct by a metal4 stub over the row,
ct's track between cb's and g's). Wiring on g 5.5 fF, on ct 7.8 fF (ct's includes its n-well,
0.12 fF/um2 in Magic, and 1.5 fF to cb, which adds to Cb). Empty tracks beside g and ct gained
nothing (the fringe of g's metal2 stubs dominated). Extracted ron_boot_max_ohm
(`signoff run` of this configuration, spec, twelve points of the row): worst 2592 ohm at
ss/85 C/1.62 V, against 2042 ohm for the schematic without its ideal capacitors there.
Open: 14% margin at that point; a Cb about 15% larger (7.5 um square) would give back the
schematic's boost ratio.
