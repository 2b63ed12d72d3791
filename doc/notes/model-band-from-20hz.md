# model: peak SNDR was measured from 78 Hz, not from 20 Hz

**Seen.** The model bench's record of 2^16 samples (15.6 Hz a bin) with the 4-term
Blackman-Harris window, whose DC lobe holds bins 0 to 4: model/sndr.py started the band at bin 5,
78.1 Hz. The model's flicker noise, scaled to 20 Hz to 4 kHz, has about a fifth of its in-band
power below 78 Hz, so every sndr_peak_db read high (design review R21: 0.4 to 0.85 dB at the 24
points of the sndr_peak row).

**Cause.** The measure took the later of 20 Hz and the DC lobe's end as the band's start without
saying so; nothing tied the record length to the band.

**Fix.** The model bench runs 2^18 samples (3.906 Hz a bin; the DC lobe ends at 15.6 Hz), tone on
bin 257 (1003.9 Hz, a prime number of periods), so the band runs from bin 6 (23.4 Hz) to bin 1024
(4 kHz). model/sndr.py's band_bins raises SndrError where the band would start more than one bin
above 20 Hz (2^16 and 2^17 samples are refused). The flicker generator sets the power of the
bins that the measure counts (23.4 Hz to 4 kHz; the 20 to 23.4 Hz part is 3 % of a 1/f noise's
power in 20 Hz to 4 kHz, so the model's flicker errs 3 % high). Tests (tests/test_sndr.py): 1/f
noise of 30 uV in 20 Hz to 4 kHz, built in the test from its spectrum, is read within 10 % over
eight records (0.988 of it), the model's own flicker generator within 10 % (0.993), a band from
78 Hz reads 0.755 of it, and 2^16 and 2^17 sample records fail.

**Still open.** One record's reading of 1/f noise spreads by about 10 % rms (the few bins near
20 Hz hold much of its power, and the window mixes them with the bins below the band): the bench
averages the noise power of several draws.
