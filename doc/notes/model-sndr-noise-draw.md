# model: one noise draw's SNDR spreads by about half a dB

**Seen.** The model with the tt parameters (2026-12-24, the model bench's characterisation at
tt, INT1 extracted), 2^16 samples, a tone on bin 67: peak SNDR 79.45 dB in one run and 80.36 dB
in another whose parameters differed only by a 1e-12 V offset. Six noise seeds at -4 dBFS gave
78.9 to 80.4 dB (2^16 samples) and 78.6 to 79.4 dB (2^17).

**Cause.** A 1-bit second-order loop's quantisation noise depends on the exact trajectory, and
the in-band noise of one record is an estimate of about 250 bins (the window correlates
neighbours): about 0.3 to 0.5 dB rms. The peak over amplitudes then picks the luckiest draw.

**Fix.** model/bench.py runs each amplitude once, then the three best again with four noise
draws (seeds 1 to 4) and takes their summed signal over their summed noise
(model/sndr.py's sndr_runs); sndr_peak_db is the best of those three. The budget lines stay
one draw each and are marked so.
