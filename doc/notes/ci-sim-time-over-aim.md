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
