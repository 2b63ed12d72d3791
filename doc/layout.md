# Layout of the first integrator

![hiplet_int1 layout](layout_int1.png)

*hiplet_int1 as drawn by layout/hiplet_int1.py, about 212 x 286 um (60,600 um2 of cell area
in signoff's figure); rendered from the GDS (build/layout/hiplet_int1.gds) by `make layout-png`,
with the kit's layer colours and the labels hidden.*

From the bottom: the NMOS folding sinks (13 units of W = 2 um, L = 2 um a side; each side's
units share their own source, kp or kn, so the row holds four diffusions, p 7, n 6, n 7, p 6
units, drain pairs about the source strips, dummies at both ends); the sinks' degeneration Rk
(two res_high_po segments a side, w = 0.35 um, l = 20.54 um, in the order p n n p) and the
first two segments of Rup (w = 0.35 um, l = 19 um, the ib pin to the ib diode); the other five
segments of Rup; the NMOS cascodes, the bias stacks and the ib diode; the PMOS input pair in its
own n-well on ts (16 fingers of 5 um, drain pairs in the order ABABBABA, both sides centred
alike, dummies at both ends); the PMOS mirror (the reference diode, 24 tail units and 16 + 16
top-source units, drain pairs common-centroid, dummies at both ends); the PMOS cascodes, the
cascode bias diode, the refp switches and hiplet_rstsw's static short and gates; the CMFB's control-side switches (NMOS, W = 4 um) in an
isolated p-well on vcmfb_ref (a deep n-well whose n-well ring is on vdd); the NMOS
switches (top plates, reset, refn), hiplet_rstsw's NMOS and the two res_high_po (w = 0.35 um, l = 19 um) between the
Cs1 bottom plates and their reference switches; the Cs1/Ci1 array (two rows of seven 17.17 um
MIM units: in each row one Cs1 unit at the centre, two Ci1 units of each side alternating about
it, a vss dummy at each end, the second row the mirror of the first, so that Ci1p and Ci1n share
one centroid); Cc and Cr; the eight bootstrapped switches (hiplet_bootsw, a cell of its own,
about 37 x 23 um, with its gate pull-down cascode in an isolated p-well: a deep n-well whose
n-well ring on vdd also holds the two PMOS of the vdd well) in two rows.

The summing nodes' tracks: in the NMOS switch row's lower channel sp and sn lie between crpc
and crnc (crpc, sp, tp, vss, tn, sn, crnc), and the second Cs1/Ci1 row's channels are the first
row's upside down, so that the summing-node track at each channel's top edge runs beside its
own side's output track of the next row. Extracted (`signoff run signoff/hiplet_int1.toml
--only drc,lvs,pex`, 2026-12-24): sp 108.1 fF, sn 105.0 fF in all; sp to outp 22.3 and to crpc
15.0 fF, sn to outn 22.4 and to crnc 15.1 fF; sp to outn 6.1 fF against sn to outp 1.6 fF is the
one unmatched pair left (the drawing before: p2_b to sp 6.6 fF with nothing on sn, crpc to sn
14.7 fF, outp to sn 12.5 fF against outn to sp 6.6 fF).

Each source/drain strip drops a metal2 stub to a metal3 track in the channel under its row,
each gate run raises one to the channel above; metal4 spines on the right join a net's tracks.
A MIM unit's bottom plate reaches its channel through a via2 tab, its top plate through a
metal4 strip; no wire crosses another net's plate. Differential partners are kept apart by a
vss track or spine. Every row has a tap strip under it. The ports are labelled on their
spines (metal4); the bootstrapped switches' gates are labelled on metal2 with their flattened
schematic names (xsrpo_g, xsrno_g, xsrpv_g, xsrnv_g, xsip_g, xsin_g, xrs_xs1_g, xrs_xs2_g).

Checks: `make layout`, then `signoff run signoff/hiplet_int1.toml --only drc,lvs,pex`
(or `signoff extract signoff/hiplet_int1.toml hiplet_int1` for the extracted netlist).
