# Layout of the first integrator

![hiplet_int1 layout](layout_int1.png)

*hiplet_int1 as drawn by layout/hiplet_int1.py, about 204 x 293 um; rendered from the GDS
(build/layout/hiplet_int1.gds) by `make layout-png`, with the kit's layer colours and the
labels hidden.*

From the bottom: the NMOS folding sinks (28 units of W = 2 um, L = 2 um, interdigitated by
drain pairs about shared vss strips, centroids 0.14 pair pitch apart, dummies at both ends);
the NMOS cascodes, the bias stacks and the ib diode; the PMOS input pair in its own n-well on
ts (16 fingers of 5 um, drain pairs in the order ABABBABA, both sides centred alike, dummies at
both ends); the PMOS mirror (the reference diode, 26 tail units and 17 + 17 top-source units,
drain pairs common-centroid over two diffusions, the odd top-source units at the two inner
ends, dummies at both ends); the PMOS cascodes, the cascode bias diode, the refp switches and
hiplet_rstsw's static short and gates; the NMOS switches (top plates, reset, refn),
hiplet_rstsw's NMOS, the two res_high_po (w = 0.35 um, l = 19 um) between the Cs1 bottom plates
and their reference switches and, at the row's right end, the CMFB's control-side switches; the
two bootstrapped phases of those switches (hiplet_bootph, a cell of its own, about 35 x 22 um:
hiplet_bootsw without its main switch), right above them, each output stub dropping on metal4
straight to its gate track below (p1bt 14.9 fF and p2bt 19.4 fF of wiring in the extraction); the Cs1/Ci1 array (two rows of seven
17.17 um MIM units: in each row one Cs1 unit at the centre, two Ci1 units of each side
alternating about it, a vss dummy at each end, the second row the mirror of the first, so that
Ci1p and Ci1n share one centroid); Cc and Cr; the eight bootstrapped switches (hiplet_bootsw,
a cell of its own, about 37 x 23 um, with its gate pull-down cascode in an isolated p-well: a
deep n-well whose n-well ring on vdd also holds the two PMOS of the vdd well) in two rows.

Each source/drain strip drops a metal2 stub to a metal3 track in the channel under its row,
each gate run raises one to the channel above; metal4 spines on the right join a net's tracks.
A MIM unit's bottom plate reaches its channel through a via2 tab, its top plate through a
metal4 strip; no wire crosses another net's plate. Differential partners are kept apart by a
vss track or spine. Every row has a tap strip under it. The ports are labelled on their
spines (metal4); the bootstrapped switches' gates are labelled on metal2 with their flattened
schematic names (xsrpo_g, xsrno_g, xsrpv_g, xsrnv_g, xsip_g, xsin_g, xrs_xs1_g, xrs_xs2_g),
and the bootstrapped phases on metal3 as p1bt and p2bt.

Checks: `make layout`, then `signoff run signoff/hiplet_int1.toml --only drc,lvs,pex`
(or `signoff extract signoff/hiplet_int1.toml hiplet_int1` for the extracted netlist).
The sign-off's DRC does not judge the kit's rule licon.15 (npc encloses each licon on poly by
0.1 um; in the kit's KLayout deck sky130A.lydrc, whose front-end group ships switched off):
`python3 -m pytest tests/test_layout_rules.py` (part of `make test`) runs a copy of that deck
with the group on and fails on any licon.15 in the three cells. The res_high_po heads' slots sit
0.08 um inside each head's outer end, enclosed by the npc by 0.175 um.
