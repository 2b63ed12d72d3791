# model: run times of the model bench and of the dc bench with its model_error

The sndr_peak row runs the model bench 24 times in CI (ss and ff, supply and temperature ends,
three samples) and model_a1 once (tt); model_agreement adds the post script to the dc bench at
tt, ss and ff. The plan asks about 60 s single-thread for a model run.

**Runs** (`signoff sim signoff/hiplet.toml BENCH --corner C [--at ...] -j 1 --out build/...`,
2026-12-24, INT1 extracted from the drawn layout, the other blocks schematic; one thread each,
with one or two other runs of this kind and a whole sign-off run on the 8-core machine, load
average 6 to 8, so the times are upper bounds of an idle machine's). "In all" is the bench's
own count (model/bench.py's last info line); "wall" is signoff sim's, netlist preparation
included.

| run | integrators' deck | comparator's deck | model | in all | wall | figures |
|---|---|---|---|---|---|---|
| model, ss 85 C 1.62 V | 24.9 s | 13.3 s | 5.8 s | 44.2 s | 46.1 s | sndr_peak_db 79.02, a1 0.24974, sweep_dropped 3 |
| model, ff 85 C 1.98 V | 25.6 s | 12.9 s | 5.4 s | 44.2 s | 46.7 s | sndr_peak_db 78.69, a1 0.24968 |
| model, ff 85 C 1.98 V, --samples 2 (3 runs) | | | | | 140.7 s | 78.98 and 79.04 dB (samples), 78.69 (nominal) |
| model, ss 85 C 1.98 V | 38.5 s | 14.7 s | 5.6 s | 59.1 s | | 79.30 dB |
| model, ff 85 C 1.62 V | 32.6 s | 14.3 s | 5.9 s | 53.1 s | | 78.74 dB |
| model, ss -40 C 1.62 V | 40.0 s | 16.6 s | 6.2 s | 63.2 s | | 80.10 dB |
| model, ff -40 C 1.98 V | 36.5 s | 18.0 s | 6.7 s | 61.6 s | | 79.83 dB |
| model, ss 85 C 1.62 V, --samples 2 (3 runs) | 29.0 to 39.6 s | 14.7 to 15.1 s | 5.9 to 6.5 s | 50.4 to 60.9 s | | 79.40 and 79.27 dB (samples), 79.02 (nominal) |
| the same before the gain levels were cut from 25 to 13 | 34.7 to 50.2 s | 12.0 to 15.2 s | 5.6 to 6.2 s | 55.4 to 69.2 s | 189.5 s | 79.13 and 79.38 dB (samples), 79.40 (nominal) |

The integrators' deck: parse about 4 s, the 13 operating points of the gain sweep about 1.3 s
each under ngbehavior=hsa (doc/notes/model-gain-sweep-hsa.md), the step's transient about 6.5 s,
the noise bench's analyses about 10 s (ngspice's rusage in a copy of the deck, ss 85 C 1.62 V).
The comparator's deck is the comp_offset bench's search (11 transients of two cycles at
reltol 1e-6). The model: ten amplitudes, the three best again with four noise draws, and seven
one-draw budget runs at the peak, 2^16 samples each (pure Python, about 0.35 s a run).

| dc run | deck | post script | wall | ones_density | model_ones_density | model_error |
|---|---|---|---|---|---|---|
| tt | 308 s | 55 s | 366 s | 0.75521 (145 of 192) | 0.75521 (145) | 0 |
| ss | 448 s | 44 s | 494 s | 0.75521 (145) | 0.75000 (144) | 0.0052 |
| ff | 344 s | 49 s | 396 s | 0.75521 (145) | 0.75000 (144) | 0.0052 |

(deck: run.sp written to run.log closed; post script: run.log closed to post.log closed.)

**For CI.** From these runs the model bench adds about 25 x 45 to 60 s, 19 to 25 min of
single-thread time, and the post script 3 x about 50 s to the dc runs; the fault
int1_ci1_missing_unit adds one model run at tt (58.2 s wall, `signoff sim` on a patched copy)
and `make layout`. Against the plan's 3 hours of summed single-thread time (about 2.9 h before
the model), this puts CI at about 3.3 to 3.4 h: over, by about the model bench's share. Not
measured here: a whole `signoff run`.

**Since** (the step after the model): the model bench records 2^18 samples and runs a coarse sweep,
a grid of eleven amplitudes with six draws each and the budget with six draws, all records
stepped at once (model/hiplet_model.py's run); the comparator's search is shorter
(doc/notes/model-peak-grid.md). In the fresh-clone `.ci/run` of commit eec97b5 (2026-12-24, seven
runs at once, dcneg at tt 537 s that day) a model run took 67 to 98 s by its own count: the
integrators' deck 33 to 64 s, the comparator's 8 to 13 s, the model 22 to 29 s.

