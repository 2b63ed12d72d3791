# CI simulation time, bench by bench

**Seen.** CI's summed single-thread simulation time (`python3 flow/sim_time.py build/signoff`
after `signoff run` on signoff/hiplet.toml and signoff/hiplet_int1.toml) was 11,958 s for
signoff/hiplet.toml alone (a whole `signoff run signoff/hiplet.toml -j 4` of commit 8d1a31a,
2026-12-24, on a machine loaded 5 to 7 of 8 cores, so every time is inflated alike), and the
Python model bench and the dc bench's model step add about 1,700 s; the sum must stay under
3 hours (a 2-core CI machine within 120 minutes). The largest shares: settle 3,155 s (12 runs),
wake 2,332 s (6), gain 1,642 s (12), sleep 1,237 s (6), dc 1,159 s (3), offset 630 s (3).

**Cause.**
- settle: a 2 ns maximum step over the whole 14.6 us run (three times, once per input common
  mode), though only the step's P2 (its last 480 ns) is read at that resolution; and, at reltol
  1e-5, ngspice's truncation-error control (trtol 7) sets about 15,400 timepoints before that P2,
  most of them in the integrators' settling after each clock edge.
- gain: the same 2 ns maximum step over 17.6 us, though every figure is read where the
  integrators have settled (18,582 timepoints at ss/1.62 V/-40 C).
- offset: the truncation-error control at reltol 1e-5 (24,250 timepoints).
- sleep (and wake): with XSPICE devices in the circuit (the co-simulated sequencer and its
  bridges) ngspice lowers trtol from 7 to 1 for the whole circuit, as in the dc bench (note
  "Whole-modulator runs were too slow for the 10-minute bound", its section of 2026-12-23).

**Fix.**
- settle: `.options ... trtol=50` and a 20 ns maximum step, with steps of at most 2 ns in the
  step's P2 from a breakpoint source in benches/measure_settle.inc (`Vbrk`, a PULSE with a
  corner every 2 ns from 14164 ns to the end, driving its own 1 kohm resistor and nothing else).
  ngspice puts a timepoint on every corner, then cuts the next step to a tenth of the smaller of
  the last step and the gap to the next corner, at first order, and lets it double: about 4.5
  timepoints every 2 ns there (1,206 in that P2 against about 240 at a 2 ns maximum step), but
  about 5,700 instead of 15,400 before it. With reltol 1e-5, trtol 50 still bounds the
  truncation error 14 times tighter than ngspice's defaults (reltol 1e-3, trtol 7).
- gain: `.options ... trtol=20`, maximum step 20 ns (benches/measure_gain.inc).
- offset: `.options ... trtol=20` (maximum step 5 ns kept).
- sleep: `set xtrtol=7` before `run`, as in benches/modulator_dc.inc (the log says "Override
  trtol to 7 for xspice 'A' devices").

**Tolerances**, from the rows' margins and the figures' own resolution:
- settle: t_settle within 2 ns. The 1 ns of the note "Block benches: fixed small steps and the
  default solver held CI over its 30 minutes" is finer than the figure can be read: it is the
  last timepoint outside the band, so its resolution is the 2 ns step in P2: a fine reference (the
  same deck with a breakpoint every 0.25 ns in P2, trtol 7, ff/1.98 V/85 C, vcm 0.85) gives
  206.253 ns, where the deck before the change gives 204.318 ns (1.9 ns low) and the deck after
  it 205.265 ns. 2 ns is 2% of the smallest margin (89 ns, ss). vsum_min and kick within 1 mV
  (vsum_min has 110 mV of margin).
- gain: a0_db (row ota_gain, 11.5 dB of margin) within 0.1 dB. The figures with no row (INT2's
  a0_int2_db, the hold-phase figures) within 0.2 dB: INT2's virtual-ground error is read from a
  swing of about 60 uV, where reltol 1e-5 leaves a spread of about 0.1 dB; a reference at
  reltol 1e-6 (2 ns maximum step, trtol 7, ss/1.62 V/-40 C) gives a0_int2_db 69.4549 dB, the deck
  before 69.3642 dB (0.09 dB off), the deck after 69.5056 dB (0.05 dB off).
- offset: as in the note "Block benches: fixed small steps and the default solver held CI over
  its 30 minutes": ratio_err_pct within 0.01%, vos_ota1_mv and vos_int1_mv within 0.02 mV,
  i_int1_ua within 0.1%, u1cm_err_mv within 0.1 mV.
- sleep: u1_rel_mv, u2_rel_mv, u_rel_mv within 0.1 mV (25 mV limit, figures of 0.07 to 0.23
  mV); run_max and ones32 identical.
- wake: t_valid_us within 1 ns (it is read on a clock edge of the sequencer), pd_highs
  identical, cm_err_mv within 1 mV (12.1 mV of margin, tt).

**Runs** (2026-12-24; INT1 extracted from build/layout/hiplet_int1.gds, the other blocks
schematic; "before" is the baseline run's folder for that point, whose deck and netlist are the
same as this clone's before the change; re-run here with the same start-up file, settle and
gain gave the same figures to the last digit). Commands: `signoff sim signoff/hiplet.toml BENCH
--corner ss --at vdd=1.62 --at temp=-40 -j 1 --out build/sim-BENCH-ss` and the same with
`--corner ff --at vdd=1.98 --at temp=85` (and, after the change only, `--corner tt` at 1.98 V/85 C
for settle and 1.62 V/85 C for gain); for offset `--samples 2`; for sleep `--corner ss
--samples 0`, `--corner ff --samples 0` and `--corner tt --samples 2`. The references and the
tries on one common mode are plain ngspice runs (one thread, signoff's start-up file) on copies
of those run decks in build/, edited as stated; not committed.

| bench, point | figures before | figures after | largest move |
|---|---|---|---|
| settle ss/1.62 V/-40 C | t_settle 361.049 ns (vcm 0.85; 359.458, 359.379 at 0.90, 0.95), vsum_min -89.539 mV, kick 326.019 mV | 361.005 ns (360.038, 359.044), -89.402 mV, 326.035 mV | 0.58 ns; 0.15 mV (vsum_min at vcm 0.85) |
| settle ff/1.98 V/85 C | 204.318 ns (204.211, 204.105), +4.830 mV, 231.442 mV | 205.265 ns (205.043, 203.919), +4.936 mV, 231.403 mV | 0.95 ns; 0.11 mV |
| gain ss/1.62 V/-40 C | a0 71.4899, int2 69.3642, hold 48.9549, int2 hold 69.4541 dB | 71.5030, 69.5056, 48.9605, 69.4125 dB | a0 0.013 dB; int2 0.141 dB |
| gain ff/1.98 V/85 C | 71.4801, 69.9532, 71.3645, 69.7519 dB | 71.4797, 69.9456, 71.3691, 69.7734 dB | 0.022 dB |
| offset tt, sample 1 | vos_ota1 -1.69622 mV, a1 0.249693, ratio_err -0.122956%, vos_int1 -1.15952 mV; 34.9851 uA, 9.88488 mV | same op figures; 0.249693, -0.122999%, -1.15641 mV | 0.00004%; 3.1 uV |
| offset tt, sample 2 | -0.131098 mV, 0.249737, -0.105332%, 0.666146 mV; 31.7219 uA, 5.5858 mV | same op figures; 0.249737, -0.105325%, 0.669665 mV | 0.00001%; 3.5 uV |
| settle tt/1.98 V/85 C (vsum_min's row only) | 260.155 ns (259.851, 259.706), -18.405 mV, 252.619 mV | 261.687 ns (261.324, 260.972), -18.283 mV, 252.574 mV | 1.53 ns; 0.12 mV |
| gain tt/1.62 V/85 C | 71.4900, 69.8836, 71.4375, 69.7292 dB | 71.4927, 69.9688, 71.4396, 69.8138 dB | a0 0.003 dB; int2 0.085 dB |
| sleep ss | u1 -0.0997, u2 +0.0068, u_rel 0.0997 mV; run_max 2, ones32 16 | -0.0950, +0.0129, 0.0950 mV; 2, 16 | 0.006 mV |
| sleep ff | -0.1050, -0.0915, 0.1050 mV; 2, 16 | -0.1170, -0.1213, 0.1213 mV; 2, 16 | 0.030 mV |
| sleep tt | -0.0652, -0.0507, 0.0652 mV; 2, 16 | -0.0805, -0.0652, 0.0805 mV; 2, 16 | 0.015 mV |
| sleep tt, sample 1 | -0.2217, -0.1948, 0.2217 mV; 2, 16 | -0.2288, -0.1961, 0.2288 mV; 2, 16 | 0.007 mV |
| sleep tt, sample 2 | +0.1128, -0.0450, 0.1128 mV; 2, 16 | +0.1269, -0.0554, 0.1269 mV; 2, 16 | 0.014 mV |

Settle at trtol 20 (the first commit of this change, then raised to 50): ss 360.972 ns, -89.420
mV, 325.900 mV; ff 205.324 ns, +5.010 mV, 231.363 mV. At trtol 50 the integrator's step itself
(printed, no figure) moves by up to 0.14 mV (ss: -0.449536 against -0.449654 V at vcm 0.85),
0.03% and under the 0.225 mV band; at trtol 20 by at most 0.03 mV. t_settle is read against u1
at the end of the same P2, so it is not moved by that; if the step's own accuracy is wanted,
trtol 20 is the commit before. Sleep at ss releases int_rst one clock cycle later with xtrtol 7
(16.117 us against 15.140 us; valid 20.023 against 19.046 us): the sequencer samples bias_ok's
slow start-up near a clock edge, as in the dc bench; the figures are read at the release
wherever it falls, and they agree.

**Time per run.** Pairs run at the same time on the same machine (plain ngspice on the run's
deck with signoff's start-up file, one thread each, 2026-12-24, two to three of these runs and
other simulations at once), and the point counts that ngspice reports:

| bench (point) | before | after | timepoints before / after | CI runs | estimated saving |
|---|---|---|---|---|---|
| settle (ss/1.62 V/-40 C) | 252 s | 146 s | 15,673 / 6,882 (a common mode) | 12 | about 42% of 3,155 s: 1,320 s |
| gain (ss/1.62 V/-40 C) | 112 s | 74 s | 18,582 / 8,804 | 12 | about 35% of 1,642 s: 570 s |
| sleep (tt) | 219 s | 103 s | 29,398 / 10,430 (with rejected) | 6 | about 53% of 1,237 s: 650 s |
| offset (tt, samples 1, 2) | 196, 207 s (baseline run) | 118, 122 s | 24,259 / 17,731 | 3 | about 27 to 40% of 630 s: 170 to 250 s |

The savings scale the baseline run's sums by the ratio of each pair; the whole run was not
repeated here. Together about 2,700 to 2,800 s of 11,958 s, so about 9,200 s for
signoff/hiplet.toml, about 11,200 s (3.1 h) with the model bench, the dc model step and
signoff/hiplet_int1.toml: short of the aim of 8,000 s for the present benches, and over the
3-hour bound by about 300 s. The settle pair at trtol 20 (the first form of this change) took
283 s before and 177 s after; in the pairs above the faster run ended first and the other then
had the machine more to itself, so the ratios understate the saving (the timepoints fall by 56%,
53%, 65% and 27%).

**Tried and not kept.**
- wake, `set xtrtol=7` (as in sleep and dc): 178 to 208 s a run at tt, ss and ff against 385 to
  408 s in the baseline run (but 394 and 466 s on the two mismatch samples, three runs at once),
  t_valid and pd_highs unchanged, but cm_err_mv moved by -1.06 mV at ff (10.207 to 9.148 mV),
  and on the mismatch samples at tt by +7.73 mV (sample 1, 8.591 to 16.318 mV) and -7.42 mV
  (sample 2, 15.705 to 8.285 mV); vcmi_rel_mv by +3.0 mV at ss and -3.0 mV at tt. The move is
  not a sampling glitch: in sample 2 the common-mode error is flat at 15.7 mV (before) and 8.3
  mV (after) for the 20 ns before valid rises. A reference with trtol 1 and a 5 ns maximum step
  (tt, sample 2) gives 15.374 mV, 0.33 mV from the deck as it is: the wake bench's integrator
  common mode needs ngspice's forced trtol 1. xtrtol 3: cm_err_mv +1.07 mV at ss (291 s). On tt
  sample 2, xtrtol 2 and 3 give 16.310 and 16.471 mV (0.94 and 1.10 mV from the reference) with
  30,022 and 25,398 accepted timepoints against 39,793, and no clear time gain (405 and 368 s,
  three runs at once).
- wake, maximum step 50 ns instead of 20 ns (trtol 1 kept): 37,641, 37,874 and 36,905 timepoints
  at ss, ff and tt sample 2 against 40,375, 40,753 and 39,793 (7% fewer); 448 to 460 s a run
  with three such runs at once, no faster than the baseline run's 388 to 408 s; figures within
  0.08 mV (cm_err) and 0.6 mV (vcmi_rel) of the deck as it is. Not worth the change.
- settle with fewer pre-conditioning cycles (6 or 2 of the 10 cycles at x = 0, every later
  time moved earlier by 4 or 8 cycles; ss, vcm 0.95): the summing nodes rest at 0.058 and
  -0.091 V in the P1 before the step, against 0.169 V with all 10 cycles, and the measure
  refuses both (see "Still open").
- settle, the breakpoints at trtol 7 (ff, vcm 0.85): 205.253 ns, the same move as at trtol 20
  or 50; the move comes from where the timepoints fall in P2, not from trtol.
- settle, reltol 1e-4 or 3e-5 (with the breakpoints, ss, vcm 0.85): t_settle +0.28 ns both, and
  at 1e-4 the step itself moved by 0.24 mV (the settling band is 0.225 mV); not kept. reltol
  3e-5 with trtol 50 (whole runs at ss and ff): 21% fewer timepoints and the figures within
  their tolerances (t_settle +1.62 ns at ff), but the step moved by 0.45 mV at ss, twice the band.
- settle, 50 ns maximum step outside P2: no fewer timepoints than 20 ns (10,722 against 10,987
  at trtol 7).
- gain, trtol 50: INT2's figures moved by 0.07 and 0.095 dB at ff (0.02 dB at trtol 20) for 22%
  fewer timepoints; gain, trtol 20 with a 2 ns maximum step: 15% fewer timepoints only.

**Still open.**
- wake is unchanged (2,332 s, the largest share left after settle).
- settle's summing nodes seem not to have settled when the step comes: with 2, 6 and 10
  pre-conditioning cycles they rest at -0.091, 0.058 and 0.169 V in the P1 before the step (ss,
  vcm 0.95), rising by 0.149 V and then 0.111 V for each 4 more cycles, so vsum_min may be read
  while their common mode still rises. How vsum_min moves with more cycles was not run. Not
  changed here: it is a change of the bench's plan, not of its run time.
- the dc and dcneg benches run with xtrtol 7 (benches/modulator_dc.inc); their u1cm_v and u2cm_v
  figures are integrator common modes like wake's cm_err, which moved by up to 7.7 mV with that
  setting. Not checked here (not this change's benches).

## Second step (2026-12-24): wake, gain, the switch rows, runs at once

**Wake** runs event to event: doc/notes/bench-wake-runtime.md (about half the timepoints, the
rows' figures the same to the last digit). This closes the first item of "Still open" above;
the other two stand.

**Gain** at trtol 50 (was 20; benches/gain.sp). The deck of commit f0c2299 (its run folders from a `signoff run signoff/hiplet.toml -j 7` of
the working tree on this machine) against the same deck with trtol 50, each a plain ngspice run of the run folder's run.sp with signoff's .spiceinit (HOME set to
the run's spice/ folder), 2026-12-24:

| point | figures at trtol 20 (a0, int2, hold, int2 hold, dB) | at trtol 50 | largest move | timepoints |
|---|---|---|---|---|
| ss/1.62 V/-40 C | 71.5030, 69.5056, 48.9605, 69.4125 | 71.5047, 69.5125, 48.9602, 69.4228 | 0.010 dB | 8,804 / 6,888 |
| ff/1.98 V/85 C | 71.4797, 69.9456, 71.3691, 69.7734 | 71.4801, 70.0227, 71.3710, 69.8470 | 0.077 dB (int2) | 8,767 / 6,899 |

a0_db (row ota_gain) moves by at most 0.002 dB (tolerance 0.1 dB), INT2's figures by at most
0.077 dB (tolerance 0.2 dB); at ss, a0_int2_db is 0.008 dB from the reltol 1e-6 reference above
(69.4549 dB), where trtol 20 was 0.051 dB from it. 22 % fewer timepoints.

A slip on the way: the first pair of these gain runs, a run of the offset deck with a 20 ns
maximum step, and the first Gear try of the wake bench were plain ngspice runs without
signoff's .spiceinit (no `ngbehavior=hsa`). They gave other figures for the same deck (gain at
ff: a0 71.5325 against 71.4797 dB; the wake's mismatch samples another vcmo, 0.744 against
0.792 V in sample 2, the mismatch draws themselves differing). Every figure above comes from runs
with signoff's .spiceinit; those first runs are not used.

**The switch rows** (bootsw_ron, bootsw_stress) are judged once, in signoff/hiplet.toml, on the
extracted hiplet_bootsw; signoff/hiplet_int1.toml judged bootsw_ron a second time on the same
extracted cell with the same deck (12 runs, 282 s in the CI run of 2feace0) and keeps DRC, LVS
and extraction of both cells and its row int1_cm.

**Runs at once.** `.ci/run` gives `signoff run` one job fewer than the machine's cores where it
has more than two (seven on eight): doc/notes/ci-sim-time-over-aim.md.

## Third step (2026-12-24): what the benches' own length still gives

**Seen.** CI's summed simulation, as printed on commits c346e98 to cf02812, is 8,058 to 9,325 s
on this machine (dcneg at tt 346 s in the README's run); the aim is now 1.5 hours (5,400 s)
with the model's longer record and the new rows included, so that a 2-core machine on a slow day
(every run twice as long) ends within its 120 minutes. Levers tried here, each on plain ngspice
runs of a run folder's run.sp with signoff's .spiceinit (HOME set to a folder holding a copy of
it) or on `signoff sim` runs, on this machine on 2026-12-24 while other runs shared it (so the
seconds below are loaded times; the timepoint and iteration counts are not).

**Kept.**
- dc and dcneg (benches/modulator_dc.inc) stop where valid rises and run on to one cycle past
  the last counted cycle (valid + 193.5 cycles) instead of to 220 us in every case: dcneg at tt
  27,738 timepoints against 29,743 (6.7 % fewer; the transient ends at 206.1 us), the figures
  `signoff sim signoff/hiplet.toml dcneg --corner tt`: ones_density 0.25521 (the same), i_active
  48.543 uA against 48.547, u1cm 0.74777 V against 0.74742 (the stop adds a breakpoint, and the
  steps after it fall elsewhere).
- offset, maximum step 20 ns in place of 5 ns (benches/measure_offset.inc; u1 is read in mid-P1,
  where the integrator has settled): `signoff sim signoff/hiplet.toml offset -j 3` at tt with its
  three samples, 506 s summed against 620 s for the same three runs with 5 ns (both loaded);
  a1 the same to five digits, ratio_err_pct -0.138928 against -0.138983 % (sample 3),
  vos_int1_mv 5.6750 against 5.6752 mV, vos_ota1_mv the same (an operating point).
- the model's characterisation runs the comparator's offset search with 9 transients at reltol
  1e-5 in place of 11 at 1e-6 (doc/notes/model-peak-grid.md): 10.4 s against 14.1 s at ss 85 C
  1.62 V, the offset 5.0 against 5.75 mV (the model takes it as the quantiser's threshold on u2,
  where 2 mV moves nothing).

**Tried and not kept.**
- settle, the three input common modes in one transient (the first step as before, each later
  step after 2 reset cycles and the 2 cycles that take u1 to +0.56 V, 25 cycles in place of 45):
  at tt/-40 C/1.62 V and tt/-40 C/1.98 V the first step gave every figure again and t_settle
  moved by at most 0.48 ns on the later two, but vsum_min moved from -0.031 and -0.072 V to
  +0.020 and -0.009 V (1.62 V) and from -0.033 and -0.073 V to +0.032 and +0.004 V (1.98 V),
  and the kick by up to 16.6 mV. Cause: after the reset the summing nodes' common mode moves
  toward vcmi + (0.9 V - vcm) by only Ci1/(Ci1 + Cs1) = 0.8 of the way left each cycle, so the
  step came before it had settled; the deck's 12 cycles after its reset are what the figure
  needs (the "Still open" item above saw the same from the other side).
- gain with 8 of its 10 pre-conditioning cycles left out (cycles 2 to 9, whose y pattern sums
  to zero; every later time 8 cycles earlier), ff/-40 C/1.62 V: a0_db 70.287 against 70.133,
  a0_int2_db 68.386 against 68.143, and INT1's output common mode 18.8 mV from vcmo against
  9.4 mV: the common-mode feedback had not settled. Not kept.
- the whole-modulator runs' tolerances (dcneg at tt, 40 us and whole runs): the default run
  takes 5.6 Newton iterations a timepoint and rejects 23 % of its timepoints, all on the
  truncation-error test (itl4 = 40 gave the same counts to the timepoint). abstol 1e-10 or
  vntol 1e-5: 1 to 2 % fewer timepoints; bypass off: slower; Gear: 77 % more timepoints;
  reltol 2e-3: 21 % fewer timepoints (40 us); xtrtol 14: 20 % fewer accepted timepoints and
  18 % fewer iterations over the whole run, i_active 48.562 against 48.550 uA, the same ones;
  chgtol 1e-13: 35 % fewer timepoints, but i_active 48.332 against 48.550 uA; chgtol 1e-13
  with xtrtol 14: 47 % fewer iterations, but 47 ones of 192 against 49 and i_active 48.463 uA.
  The dc bench's figures feed model_agreement (0.02, four counts of 192) and the new model_state
  row, which compares the transistors' u1 and u2 with the model's each cycle: a looser
  truncation-error control moves exactly what those rows judge, so none was kept. (Beyond the
  first cycles the transistors' bits of two runs with any change part, as any delta-sigma loop's
  do; the counts and averages are what can be compared.)

**Still open.** The aim of 1.5 hours is not met by these levers: the whole-modulator runs
(dc, dcneg, wake, sleep: about 3,500 s) spend their time at the clock edges (about 110 of the
134 timepoints of a converting cycle lie within 40 ns of an edge) on 663 transistors, most of them
the repeated units of the two OTAs, and their tolerances are where the rows' accuracy comes from.
The other block benches, `signoff sim signoff/hiplet.toml clkgen startup stab noise switch comp
comp_offset pd offset -j 3` (2026-12-24, loaded): clkgen 12 runs 333 s, switch 12 runs 280 s,
stab 12 runs 192 s, comp 3 runs 181 s, noise 12 runs 143 s, startup 12 runs 140 s (its fault
reruns the 12), comp_offset 8 runs 117 s, pd 6 runs 41 s; offset 3 runs 620 s before the change.

**Result.** `.ci/run` on a fresh clone of commit 902d4fa (2026-12-24, 8 cores, seven runs at
once): exit 0 in 1683 s; summed single-thread simulation 10,113 s = 2.81 h with dcneg at tt 408 s
that day (346 s in the run of c346e98, whose sum was 9,318 s), so about 8,600 s = 2.4 h at that
run's speed, with the model's longer record and grid (model 2,044 s against 1,521 s) and the new
rows included. The aim of 1.5 hours is not met; a 2-core machine was not run.

## Fourth step: the CMFB's bootstrapped phases and the converting wake bench

**Seen.** `.ci/run` on a fresh clone of commit c5248c1 (2026-12-25, 8 cores, seven runs at once):
2204 s in all; summed single-thread simulation 14,044 s = 3.90 h with dcneg at tt 627 s. By
bench: wake 3,158 s for 9 runs (1,272 s for 6 on 902d4fa), dc 2,124 s, settle 1,933 s, model
1,731 s, sleep 995 s, gain 786 s, switch 689 s.

**Cause.** The circuit and the rows, not only the day: on an otherwise idle machine the same day,
`signoff sim signoff/hiplet.toml dcneg --corner tt` took 615 s on the sources with the four
bootstrapped phases and 502 s on those before them, run side by side (about 22 % more; where
inside the circuit the timepoints go was not traced: the new nets swing up to 2.4 V at every
phase edge).
The wake bench has three more runs (the row cm_at_valid_mismatch_ss) and converts +0.5 FS, so its
cycles after each release carry the integrators' full swing.

**Still open.** No lever was tried in this step; the aim of 1.5 hours is further away, and a
2-core machine was not run. The last run of the step, `.ci/run` on a fresh clone of 9957a71
(2026-12-25, 8 cores): 2496 s in all, summed 15,828 s = 4.40 h with dcneg at tt 697 s (wake
3,314 s, settle 2,359 s, dc 2,263 s, model 1,912 s); its stab and noise benches took 202 s and
169 s, where the project's CI run of dd2b25a, whose operating points failed at ff/-40 C, printed
2,382 s and 383 s (doc/notes/bench-int-ac-shunt-pivot.md).

**Fifth step (the active bench, 2026-12-26).** The new active bench (row i_active_drawn) runs
the whole macro at tt once with xtrtol 1, which the sequencer's gates on transistors need
(benches/active.py): 2,295 s in the fresh-clone CI of ef489d9, which summed 17,429 s = 4.84 h
(dcneg at tt 711 s) and took 4612 s on 8 cores, the bench's one run starting about 36 minutes
in. Not met against the 1.5 h aim. A lever not tried: the sequencer's gates in a deck of their
own, driven by the macro run's recorded clk_seq, en and bias_ok, so that the macro runs at the
dc bench's xtrtol 7 (about 12 minutes at tt); the clock pins' load on clk_seq would then need a
stand-in in the macro deck.
