# ota1_offset: one of the three fixed samples outside 4.7 mV after the switch row was redrawn

**Seen.** `.ci/run` on a fresh clone of commit c5248c1 (2026-12-25): ota1_offset 6.01 mV at tt
sample 2 against +-4.7 mV (samples 1 and 3: -3.23 and 3.86 mV). Before this step the same row
read 4.06 mV worst (sample 3), and 2.13 mV in the fresh-clone run of 4cc25fa the same day.

**Cause.** The draw, not the amplifier. The kit's mismatch draws follow the netlist's device
order, and redrawing the first integrator's switch row (the CMFB's control-side switches moved to
its right end, the two bootstrapped phases added) renumbered the extracted devices, so "sample 2"
is another chip. Over 24 samples (`signoff sim signoff/hiplet.toml offset --corner tt --samples
24`, 2026-12-25) OTA1's offset is 0.88 mV mean and 2.46 mV sigma, 2 of 24 outside 4.7 mV; the
sources before this step (commit 8a3c947 with the converting wake bench only) give 0.15 mV and
2.76 mV, also 2 of 24 outside. The row's bound, half a count of the 192-cycle ones density, is
1.9 sigma of this amplifier: three samples all inside it come out so about 3 times in 4.

**Not fixed in this step.** The row stays as it is and stands in signoff/pending. Holding it on
every sample needs less offset (a larger input pair and sinks, which move the noise, settling
and current rows) or a bound that a budget of the loop derives from the offset's sigma; neither
is in this step's scope. The draw order is not chosen to pass it.
