# model: sndr_peak_db was the best of three four-draw estimates

**Seen.** model/bench.py ran ten amplitudes with one noise draw each, then the three best again
with four draws, and took the best of those three (design review, lesser points after R24):
the pick among three noisy estimates biased the figure up by about 0.1 to 0.2 dB, and the
amplitudes that got four draws depended on one draw's luck.

**Fix.** A fixed grid, -6 to -1 dBFS in 0.5 dB steps, every point with the same six noise draws
(seeds 1 to 6; signal and noise powers summed over them), after a coarse sweep at -60, -40, -20
and -10 dBFS (one draw, for the curve's low end); sndr_peak_db is the grid's best, and a best on
the grid's end fails the run. The budget lines are taken at -3.5 dBFS with the same six draws
(before: one draw at the peak). One draw's SNDR near the peak spreads by 0.2 to 0.4 dB rms at
2^18 samples (eight seeds at -4 and -3 dBFS on the parameters of ff 85 C 1.62 V sample 1), so a
grid point's spreads by 0.08 to 0.16 dB, under the 0.1 to 1 dB by which the points beside the
peak fall.

**Run time.** The 2^18-sample records made the pure-Python loop (1.4 s a record with every term)
too slow for 66 grid records: hiplet_model.run steps all records of a bench at once, each
integrator's equation on arrays of records, with the finite-gain solve tabulated once (the
output u that solves u - c_int e(u) = r as r + corr(r); before, two fixed-point steps a cycle),
and the settling law in closed form on arrays. The bench's 112 records (4 coarse, 66 grid, 42
budget) take 20 s in one pass on an idle core (28 s beside a test run). The same loop's bits
equal modulate's record by record (tests/test_model.py); on the ideal loop they equal the first
cut's bit for bit, and with every term they part after about 3000 cycles (a 1e-9 V difference
of the solve, which the loop turns into another trajectory of the same statistics).

**The characterisation's cut.** The comparator's offset search (benches/comp_offset.sp's,
11 transients at reltol 1e-6, 0.5 mV) runs 9 transients at reltol 1e-5 (2 mV): the same deck at
ss 85 C 1.62 V by hand gave 5.75 mV in 14.1 s and 5.0 mV in 10.4 s (two runs side by side,
2026-12-24; the bench's own note says 1e-5 and 1e-6 agree within 1 mV); the model takes the
offset as the quantiser's threshold on u2, where 2 mV moves nothing. The gain sweep's 13
operating points were left as they are (fewer levels would drop more runs on the off-curve
points of doc/notes/model-gain-sweep-hsa.md). INT2's four one-point AC analyses were added.

**Measured** (`signoff sim signoff/hiplet.toml model --corner ss --at vdd=1.62 --at temp=85 -j 1`,
2026-12-24, sample 1, beside a pytest run; load average 4.5): integrators' deck 35.9 s,
comparator's deck 11.4 s, model 27.8 s, in all 75.5 s, over the aim of about 70 s on that
loaded machine; see the report's runs at -j 2 for the figures.
