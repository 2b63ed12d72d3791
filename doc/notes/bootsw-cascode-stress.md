# hiplet_bootsw: the gate pull-down cascode and the boosted gate's junction saw more than vdd

**Seen.** Plain ngspice on the schematic at ss/-40 C/1.62 V (the switch bench's deck, in at
1.4 V, second on phase, 0.05 ns steps): the cascode Mgc (gate vdd, drain g) had 1.99 V from
drain to source while the switch was on, and the n+ drain on g, in the substrate, 2.91 V to
it. The architecture's levels section asks a bootstrapped switch to keep every gate-channel and
junction voltage within vdd (1.62 V here).

**Cause.** While on, g sits at v(in) + 0.9 vdd. Mgc's source gm only rose to vdd less a
threshold (with body effect, since Mgc's body was vss), so Mgc held v(in) + Vt - 0.1 vdd;
and its drain junction on g faced the grounded substrate.

**Fix.** A PMOS Mgu (gate ph_b, W 0.42 um, L 0.35 um) holds gm at vdd while on, so Mgc's drain
to source is g - vdd (about v(in) - 0.1 vdd); Mgc sits in an isolated p-well (a deep n-well on
vdd, drawn with its n-well ring in layout/hiplet_int1.py) tied to gm, so the n+ junction on g
sees the same voltage and no n+ on g faces the substrate. The switch bench now prints the
largest voltage across any device terminal pair on the boosted nodes (project row
bootsw_stress, at most vdd while on): on the extracted cell at ss, `signoff sim
signoff/hiplet_int1.toml switch --corner ss` (2026-12-23), 1.43 to 1.77 V, 175 to 228 mV under
vdd over the supply and temperature ends. Ron there rose from 2592 to 2633 ohm at
ss/85 C/1.62 V (the p-well adds a few fF to the boosted node; the bench's time step was also
capped at 0.05 ns, see below).

**Left.** During the turn-off edge, for under a nanosecond, Mgc still carries drain to source up
to v(in) + Vt while it discharges g (its source can be at most vdd - Vt while it conducts):
stress_edge_max_v 1.81 V at 1.62 V and 2.14 V at 1.98 V on the same run. Making Mgd weaker (L
0.5, 1 and 2 um, same schematic run) lowered that peak by at most 0.15 V and slowed the
turn-off from 0.7 to 1.4 ns: not kept. The n-well of ct (Mct, Mtg) sits at v(in) + 0.9 vdd
while on, so the well's junction to the substrate sees that; it is a well junction, not a
pair of any device's terminals, and every PMOS that passes the boosted node needs its well
there. Both stand in blocks/README.md.

The switch bench's transient now caps its step at 0.05 ns (it found the edge peak 0.3 V low
at the print step alone); the switch bench at ss takes about 24 s instead of 5 s.
