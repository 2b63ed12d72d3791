# int: with degenerated sinks the CMFB's control-side switches stopped conducting at ss

**Seen.** After the sinks were degenerated (int-sink-degeneration.md), the wake bench at ss,
`signoff sim signoff/hiplet.toml wake --corner ss --samples 0 -j 1 --schematic` (2026-12-24,
-40 C, 1.62 V): cm_at_valid 716 mV (first wake), INT1's output common mode 0.47 to 0.72 V off
at valid, INT2's up to 0.33 V; the DC operating points were right (noise bench at ss/-40 C:
INT1's output common mode 3.5 mV from vcmo), so only the switched loop failed.

**Cause.** The control node sits at vcmfb_ref, now the replica's Vgs plus its 0.11 V of
degeneration: 0.826 V at ss/-40 C/1.62 V (operating point of the noise deck). The control-side
switches (crpc/crnc to cmc in P1, to vcmfb_ref in P2) were NMOS W 0.42 um with the body at vss.
On-resistance of an NMOS W 1 um, L 0.15 um at ss/-40 C with its gate at 1.62 V and 10 mV across
it, ad-hoc ngspice op (2026-12-24):

| node level | nfet_01v8, body vss | nfet_01v8, body = source | nfet_01v8_lvt, body vss | nfet_01v8_lvt, body = source |
|---|---|---|---|---|
| 0.80 V | 304 kohm | 21 kohm | 32 kohm | 7.2 kohm |
| 0.85 V | 1.44 Mohm | 53 kohm | 123 kohm | 15 kohm |
| 0.90 V | 9.1 Mohm | 157 kohm | 604 kohm | 41 kohm |
| 0.95 V | 71 Mohm | 553 kohm | 3.4 Mohm | 144 kohm |

Cr (0.5 pF) could not be refreshed within a phase.

**Fixes tried** (schematic, wake at ss, samples 0; cm_at_valid is the worst of three wakes,
first wake / second burst / supply ramp):

1. nfet_01v8 W 1 um in an isolated p-well tied to vcmfb_ref: 328 / 14 / 6 mV.
2. nfet_01v8_lvt W 1 um, same p-well: 149 / 10 / 5 mV. A waveform run (same deck, more nodes
   saved) showed Cr's control plate left up to 0.6 V above vcmfb_ref at the end of P2 during the
   first wake, and vcmfb_ref lifted from 0.83 to 0.94 to 0.98 V at each P2: the refresh
   capacitors dump their charge into vcmfb_ref, whose degenerated replica is about 210 kohm
   (three times the plain unit's).
3. As 2 with W 4 um (INT2 W 1 um) and vcmfb_ref's decoupling 0.5 to 2 pF: 51 / 2.9 / 3.0 mV.
4. As 3 with 4 pF and Cr 1.5 times Cc: 71 / 2.8 / 2.7 mV; with 2 pF and Cr 2 times Cc:
   102 / 3.2 / 3.0 mV (more refresh charge, more lift).
5. As 3 with a weak low-Vt tie from cmc to vcmfb_ref while both phases are low (two series
   devices on p1_b and p2_b, W 0.42 um, L 2 um): 110 / 88 / 82 mV. Not kept.

In runs 1 to 5 the first wake starts with INT1's outputs low (the power-down operating point
puts the control node near vcmfb_ref's power-down value, 1.28 V, through the p-well's
junctions), while the design before started with them high; the loop recovers from low
outputs more slowly (four cycles with the output common mode near -0.4 V while the control node
came down from 1.24 to 0.82 V).

**Further runs with the low-Vt device** (not kept: nfet_01v8_lvt is outside the
specification's four devices, nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po):

6. nfet_01v8_lvt W 4 um (INT2 W 1 um) with the body at vss, vcmfb_ref's decoupling 2 pF:
   21.6 / 3.2 / 2.7 mV (schematic, ss). The power-down state then left the control node low and
   the outputs high, as before the change. On the extracted cell: 24.1 mV at ss, 42.9 mV at tt
   (the CMFB converged by about 0.7 a cycle from outputs at vdd, against about 0.6 before the
   degeneration). Cr 1.5 times Cc gave 42.8 mV at tt, vcmfb_ref's decoupling 0.5 pF 42.0 mV
   (ad-hoc copies of the wake deck at tt, extracted).
7. As 6 with vcmfb_ref from two replica units on 8 Iu (1 uA more; about 105 kohm) and 1 pF:
   25.0 mV at tt (ad-hoc), 25.3 / 12.8 / 21.6 mV at tt / ss / ff with signoff sim.

**Fix kept.** nfet_01v8 W 4 um (INT2 W 1 um) in an isolated p-well tied to vcmfb_ref (the
first fix, wider), the two replica units and 1 pF of 7, and vcmfb_ref held at vss in power-down
by an NMOS on en_b in hiplet_bias, so that the p-wells cannot lift the control nodes there (the
cause of the low outputs at the first wake in fixes 1 to 5). Extracted INT1, `signoff sim
signoff/hiplet.toml wake --corner tt --samples 0 -j 1` (and ff, ss), 2026-12-24, first wake /
second burst / supply ramp: tt 9.7 / 11.1 / 10.3 mV, ff 10.2 / 10.1 / 17.3 mV, ss: see the
report of this step. Before this step: 17.9 mV at tt (worst).

**Left.** The row int1_cm (`signoff run signoff/hiplet_int1.toml -j 1`, 2026-12-24, SIGNOFF PASS,
extracted) reads 16.3 / 18.8 / 17.6 mV at tt / ss / ff against 2.6 mV before this step, and the
wake bench's second burst and supply ramp sit near 10 mV at every corner where they were near
3 mV: a steady common-mode offset of about 10 mV. The likely cause, not yet separated by a run,
is the charge that the four W = 4 um control-side switches inject onto the control node at each
edge (about ten times that of the W = 0.42 um switches before); W = 2 um would halve it.

The row cm_at_valid_mismatch is missed: `signoff sim signoff/hiplet.toml wake --corner tt
--samples 3 -j 2` (2026-12-24, extracted INT1, the design as committed) gives 6.8 / 1.2 / 7.2 mV
(sample 1), 37.1 / 33.3 / 37.7 mV (sample 2) and 6.9 / 9.6 / 7.4 mV (sample 3) against 30 mV
(19.1 mV worst before this step). Sample 2 carries a steady offset in every wake, and its vcmo
sits at 0.793 V against 0.747 V nominal. Not yet run down: with the sinks degenerated, a given
mismatch between the sinks' needed current and the replica's moves the control node, and so the
output common mode, about 2.5 times as far as before (gm Rk about 1.5), so the mirror copies
that set INT1's PMOS currents (XMM1, XMM2 and the ib diode, W 0.5 um, L 4 um each) and the
replica units are the first suspects. An ad-hoc rerun of that sample with W = 2 um control-side
switches drew a different mismatch (vcmo 0.747 V), so it says nothing.

The power-down pull-down on vcmfb_ref was first W 0.42 um, L 0.5 um; with it the dc bench's
post step stopped (the model's INT1 characterisation deck found no operating point), with
L = 4 um that deck converges (ad-hoc run of the same deck). Wake at tt with L = 4 um (`signoff
sim signoff/hiplet.toml wake --corner tt --samples 0 -j 1`, extracted, 2026-12-24): 9.4 / 10.8 /
9.6 mV. An ad-hoc copy of the tt wake deck with no pull-down at all gave 12.3 / 11.4 / 9.9 mV,
so with the two replica units the pull-down is a margin, not the fix; ss and ff were run with
the L = 0.5 um device only.

Open at the end of this step: `signoff sim signoff/hiplet.toml dc --corner tt -j 1` on the design
as committed (L = 4 um pull-down, 2026-12-24) prints ones_density 0.75 and i_active_ua 46.64 in
its own deck, but its post step stops again on the model's INT1 characterisation deck (no
operating point: source stepping failed), so the dc rows and the model bench give no figure;
the ad-hoc check of that deck with L = 4 um was cut short by a time limit and proved nothing.
The last design on which the post step and the model ran is the low-Vt one (not kept).
