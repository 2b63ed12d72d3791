# CI: summed single-thread simulation time over its 3-hour aim

**Seen.** `.ci/run` on a fresh clone of commit 2feace0 (2026-12-24, 8 cores, `signoff run -j 8`)
passed in 1832 s, and `flow/sim_time.py` printed 13,490 s = 3.75 h of summed single-thread
simulation (every ngspice run one thread; each run from its deck's write to its logs' last
write). The aim is under 3 hours, so that a 2-core CI machine ends within its 120 minutes. The
run before it (4fb15ba, the same benches) summed 13,651 s.

| bench | runs | seconds | per run |
|---|---|---|---|
| wake | 6 | 3,531 | 570 to 615 |
| settle | 12 | 1,808 | up to 171 |
| dc (with the model_error post script) | 3 | 1,571 | 430 to 502 + 49 to 60 |
| model | 26 | 1,424 | up to 70 |
| gain | 12 | 910 | up to 95 |
| sleep | 6 | 695 | up to 129 |
| switch (both configurations) | 24 | 645 | up to 36 |
| offset | 3 | 535 | up to 180 |
| dcneg | 1 | 507 | |
| the rest (clkgen, flow, startup with its fault, stab, int1_cm, noise, comp, comp_offset, pd, logic) | | 1,864 | |

**Cause.**
- New work: the model bench (24 runs for sndr_peak, one for model_a1, one for the planted
  fault int1_ci1_missing_unit), the dc bench's post script (three block characterisations and
  model runs), the flow bench (the sequencer and the decimator through ORFS) and the logic
  bench: about 1,900 s.
- Contention: with eight runs at once on eight cores the whole-modulator runs (dc, dcneg, wake;
  the largest netlists) took 1.3 to 1.6 times as long as in runs made with fewer at once (dc at
  tt 308 s with load 6 to 8, doc/notes/model-runtime.md, against 502 s here; wake 385 to 408 s
  in a `-j 4` run against 570 to 615 s here). The block benches took about as long, or up to a
  fifth longer. Whether a 2-core machine sees the lone or the loaded run time was not measured.

**Fix made in this step** (doc/notes/bench-ci-time.md): settle, gain, sleep and offset run with
looser truncation-error control or fewer timepoints where nothing is measured, every figure
within a stated tolerance of the deck before: about 2,700 s of the sum at the same load.

**Tried and not kept.** wake with `set xtrtol=7` (as dc and sleep): half the run time, but the
common mode at valid moved by up to 7.7 mV on the mismatch samples against a fine reference;
xtrtol 2 or 3 about 1 mV off for little gain; a 50 ns maximum step 7 % fewer timepoints.

**Still open (not met).** Levers for the next step, none tried here: the wake bench's three wakes
with shorter converting stretches (its measurement windows are fixed in
benches/measure_wake.inc and its tests); the bootstrapped switch's rows in one configuration
(the switch bench runs 12 times in each); fewer whole-modulator runs at once (signoff runs them
beside the block benches); a shorter comparator search in the model's characterisation.

## Second step (2026-12-24): met

**Measured first.** The wake bench at tt alone on the machine (`signoff sim signoff/hiplet.toml
wake --corner tt --samples 0 -j 1`, the deck of 2feace0): 368 s, against 577 s for the same run
in CI. A whole `signoff run signoff/hiplet.toml -j 7` of the working tree (wake in a shortened
fixed-time form; every other deck as in 2feace0) summed 10,810 s over
1,623 s of wall time, against 1,707 s for signoff/hiplet.toml in the CI run of 2feace0 at
`-j 8`. Per run, decks unchanged between the two: dc 430 s against 524 s (mean of three, post
script included), settle 124 s against 151 s, gain 67 s against 76 s, dcneg 367 s against 507
s. With eight runs on eight cores every core ran an ngspice at 100 % while signoff, the command
benches' Python and the flow's second thread needed time too; seven runs at once were faster
per run and, here, in all. A `-j 6` run was not made.

**Fix.**
- The wake bench runs event to event (doc/notes/bench-wake-runtime.md): about 20,700 timepoints
  a run against 40,273, the rows' figures the same to the last digit.
- The gain bench at trtol 50 (doc/notes/bench-ci-time.md, second step): 22 % fewer timepoints.
- The switch rows judged once, in signoff/hiplet.toml (signoff/hiplet_int1.toml ran bootsw_ron
  a second time on the same extracted cell).
- `.ci/run` gives `signoff run` one job fewer than the cores where there are more than two.

**Result.** `.ci/run` on a fresh clone of commit c346e98 (2026-12-24, 8 cores, seven runs at
once): exit 0 in 1469 s, the worst figure of every row the same as in the run of 2feace0 to the
digits the README prints; summed
single-thread simulation time 9,318 s = 2.59 h.

| bench | runs | seconds (c346e98) | seconds (2feace0) |
|---|---|---|---|
| model | 26 | 1,521 | 1,424 |
| settle | 12 | 1,411 | 1,808 |
| dc (with its post script) | 3 | 1,302 | 1,571 |
| wake | 6 | 1,242 | 3,531 |
| gain | 12 | 611 | 910 |
| sleep | 6 | 577 | 695 |
| offset | 3 | 396 | 535 |
| dcneg | 1 | 346 | 507 |
| switch | 12 (24 before) | 301 | 645 |
| clkgen, flow, startup with its fault, stab, int1_cm, noise, comp, comp_offset, pd, logic | | 1,611 | 1,864 |

A second `.ci/run` on a fresh clone of 9249a0c (documents and comments changed since c346e98):
exit 0 in 1480 s, 9,325 s = 2.59 h, every row's worst figure the same. A third, on cf02812 (the
wake deck's windows from values it already computed; dc_post's number pattern from
characterise): exit 0 in 1265 s, 8,058 s = 2.24 h, every row's worst figure the same. The same
runs summed 8,058 to 9,325 s on this machine on one day.

What a 2-core machine takes was not run here; with two runs at once its runs should see less
contention than these, which were made seven at once.
