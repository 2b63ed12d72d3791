# Model runs

These runs were made with the model's first measure (2^16 samples, the band from 78 Hz; OTA1's
thermal noise with the first cut's expression; the best of three four-draw estimates). The
model now measures from 20 Hz at 2^18 samples, refers OTA1's thermal noise by charge balance
and takes the best of a fixed grid with the same draws at every point: its figures are the
README's, from the CI run named there, and the worst points before and after each change are in
doc/notes/model-sndr-worst-points.md.

Runs of the model bench (command bench `model`, model/bench.py) and of the dc bench with its
model_error (model/dc_post.py), made with `signoff sim` while the model was built, 2026-12-24.
Netlists: hiplet_int1 extracted from the drawn layout (`make layout`), the other blocks
schematic. Each model run characterises the blocks at its corner and sample
(model/characterise.py) and runs the model (model/hiplet_model.py) at 2^16 samples a point;
sndr_peak_db is the best of the three best amplitudes, each with its noise averaged over four
draws. Run times: doc/notes/model-runtime.md. CI runs every point of the rows; the points below
are the ones run here.

| command | point | sndr_peak_db | at | model_a1 |
|---|---|---|---|---|
| `signoff sim signoff/hiplet.toml model --corner ss --at vdd=1.62 --at temp=85 --samples 0` | ss 85 C 1.62 V | 79.02 | -4 dBFS | 0.24974 |
| the same with `--samples 2` (`--out build/sim-model`) | samples 1, 2 | 79.40, 79.27 | | 0.24968 to 0.24970 |
| `... --corner ss --at vdd=1.98 --at temp=85 --samples 0` | ss 85 C 1.98 V | 79.30 | | 0.24974 |
| `... --corner ff --at vdd=1.98 --at temp=85 --samples 0` | ff 85 C 1.98 V | 78.69 | -4 dBFS | 0.24968 |
| the same with `--samples 2` | samples 1, 2 | 79.04, 78.98 | -4 / -3 dBFS | 0.24961 to 0.24963 |
| `... --corner ff --at vdd=1.62 --at temp=85 --samples 0` | ff 85 C 1.62 V | 78.74 | | 0.24967 |
| `... --corner tt --samples 0` | tt 27 C 1.8 V | 79.40 | -3 dBFS | 0.24971 (row model_a1 met) |
| `... --corner ss --at vdd=1.62 --at temp=-40 --samples 0` | ss -40 C 1.62 V | 80.10 | | 0.24974 |
| `... --corner ff --at vdd=1.98 --at temp=-40 --samples 0` | ff -40 C 1.98 V | 79.83 | | 0.24968 |

Not run here: ss -40 C 1.98 V and ff -40 C 1.62 V, the mismatch samples of the points other than
ss 85 C 1.62 V and ff 85 C 1.98 V, and the third sample anywhere.

The planted fault int1_ci1_missing_unit (tests/faults/int1_ci1_missing_unit.patch, applied with
`patch -p1` to a copy of the sources, then `make layout`): `signoff sim signoff/hiplet.toml model
--corner tt --samples 0` in that copy gave a1 = 0.33332 (Ci1 1803 fF extracted), row model_a1
missed (0.2475 to 0.2525), and sndr_peak_db 76.81 dB at -6 dBFS (sources of commit f84bd98); the
clean run above meets it.

The model's budget at the peak's amplitude, ff 85 C 1.98 V (one noise draw each, the ideal loop
with one term added): ideal loop 84.69 dB, + kT/C of Cs1 (529 fF at ff) and Cs2 82.57 dB,
+ OTA1 thermal (26.4 uV in band) 81.50 dB, + OTA1 flicker (26.3 uV) 80.60 dB, + finite gain,
offsets and ranges 83.60 dB, + settling 84.69 dB; all together 79.17 dB (one draw) and 78.69 dB
(four draws). The thermal and flicker noise of OTA1 together cost the most (their rows,
ota1_noise_thermal and ota1_noise_flicker, are missed after three recorded attempts).

![SNDR against amplitude, model, ff 85 C 1.62 V, mismatch sample 1](../sndr_vs_amplitude.png)

![Spectrum at the peak, model, ff 85 C 1.62 V, mismatch sample 1](../spectrum_peak.png)

Both plots: `python3 doc/plot_model.py RUN/model.json doc` on the model.json of the worst point of
the row sndr_peak in `.ci/run` on a fresh clone of commit 2feace0 (2026-12-24): ff 85 C 1.62 V,
mismatch sample 1, 78.72 dB at -4 dBFS. (They replace the plots of the ff 85 C 1.98 V run above,
made while the model was built.) That CI run's 24 points of the row gave 78.72 to 80.40 dB.

The dc bench's model_error (`signoff sim signoff/hiplet.toml dc --corner C`): tt 0 (145 of 192
ones in both), ss 0.0052 (145 against the model's 144), ff 0.0052 (145 against 144), limit 0.02.
The model starts from the transistors' u1 and u2 at int_rst release (-0.06 to -0.13 mV) and runs
without its noise terms (the transient has none); with its noise (seed 1) it gives 0.750 at each.
