# hiplet_comp: input offset sigma 35 mV, above the 10 to 20 mV expected

**Seen.** `signoff sim signoff/hiplet.toml comp_offset --corner tt -j 2` with the row's 8
mismatch samples (fixed seeds 1 to 8), 2026-12-23, schematic: vos_comp_mv = -51.25, 28.25,
-12.25, 66.75, 21.25, -12.75, 14.75, 17.75 mV; sigma 34.9 mV, mean 9.0 mV. The project row
comp_offset_sigma (sigma at most 33 mV, so that 3 sigma stays under 100 mV) was missed. Without
mismatch the same bench gives 0.25 mV (its step is 0.5 mV).

**Cause.** The input pair, W 1 um, L 0.15 um. The kit's threshold mismatch for nfet_01v8 is
3.356 mV um / sqrt(W L), multiplied by size factors (0.064/L + 0.992)(0.245/W + 0.965)
(0.056/(W L) + 0.999) that reach 2.36 at W 1 um, L 0.15 um: 20.4 mV a device, 28.9 mV for the
pair, where the review's estimate left the factors out. Per-device sensitivities, from the same
bench without mismatch and a gate offset on one device (ad-hoc runs of the bench's deck at tt,
2026-12-23, schematic): 20 mV on an input device moves the offset by 20 mV (sensitivity 1.0);
100 mV on a cross-coupled NMOS (44 mV sigma a device at W 0.5 um, L 0.15 um) by 6 mV (0.06),
on a cross-coupled PMOS (21 mV sigma) by 3 mV (0.03); 20 mV on a precharge switch or an
isolation inverter by less than the 0.5 mV step. Sum: 29 mV, of which the pair gives 28.9; the
8 seeds happen to draw about 1.2 times that.

**Fix.** The input pair's length goes from 0.15 um to 0.35 um at the same W 1 um (the Cgd overlap,
which kicks INT2's outputs when the drains fall, stays the same): 9.3 mV a device, 13.2 mV for the
pair; with the latch (sensitivities 0.035 and 0.045 with the new pair, about 2 and 1.4 mV) about
13.6 mV. The regeneration devices are left as they were: they add under 1 mV to the sum.
Results (`signoff sim`, 2026-12-23, schematic):

- `comp_offset --corner tt -j 2`: vos_comp_mv = -22.25, 13.75, -6.25, 30.25, 10.75, -7.25,
  7.25, 8.25 mV; sigma 15.9 mV (row at most 33 mV: met). L 0.5 um was also run: 12.4 mV, with
  a kick-back of 3.2 mV per input at tt; 0.35 um was kept for the smaller load on INT2.
- `comp --corner tt,ss,ff -j 2` (before, from the same deck with the old netlist, in brackets):
  t_decide_ns 3.51 / 8.22 / 2.63 (3.50 / 12.48 / 2.38), ok_1mv 1 at all three, i_comp_ua
  0.528 / 0.467 / 0.610 (0.527 / 0.466 / 0.611), kick_mv 2.64 / 1.90 / 3.25 (1.82 / 1.44 / 2.32),
  kick_diff_mv 0.75 / 0.52 / 0.76 (0.53 / 0.42 / 0.52).
- Input capacitance (the pair's gate capacitance in the model, ad-hoc transient at tt): 2.2 fF a
  side while deciding (0.8 fF before), 0.6 fF in precharge, against about 0.3 pF on each of
  INT2's outputs.
- `comp_offset --corner ss,ff -j 1` (the same 8 seeds, for the record): sigma 16.9 mV at ss,
  16.2 mV at ff.
- `dc --corner tt -j 1` (whole modulator, +0.5 FS, with the tree's other blocks as they stood
  that day): ones_density 0.755 (145 of 192), inside 0.72 to 0.78.
