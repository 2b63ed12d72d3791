# The CMFB's control-side refresh switches stop conducting at ss, 1.62 V, -40 C with mismatch

**Seen.** The wake bench at ss (1.62 V, -40 C, res and cap high) with signoff's three mismatch
samples, its input at +0.5 FS DC (0.45 V differential on 0.9 V of common mode, as the dc bench's),
INT1 extracted, the other blocks schematic, the sequencer co-simulated (`signoff sim
signoff/hiplet.toml wake --corner ss`, 2026-12-25, on the sources of commit 8a3c947 with the
bench's new input and its new figure cm_conv_mv): cm_err_mv at valid 43.7 mV (sample 1), 91.1 mV
(sample 2), 9.4 mV (sample 3) and 16.7 mV without mismatch, against 30 mV; while converting
(cm_conv_mv, the P2 ends from int_rst's release to the end of each wake's window) 71.2, 113.4,
19.5 and 17.6 mV, INT1 above vcmo (sample 2: +113 mV), INT2 within 11 mV. At the bench's earlier
input of zero the same samples gave 16.5, 26.8 and 6.9 mV at valid (4.4 mV without mismatch):
the fault hid under the 30 mV there.

**Cause.** At ss, 1.62 V, -40 C the control node (cmc, c1 in hiplet_top) settles at the NMOS
sinks' balance, 0.69 V. The four control-side refresh switches (nfet_01v8 W 0.42 um, L 0.15 um,
gate on p1 or p2 at vdd, bulk at vss) then have Vgs = 0.93 V against a threshold of 0.80 V at
0.69 V of source-to-bulk voltage, with a mismatch sigma of 56 mV (60 copies with the kit's
mismatch models at ss/-40 C, constant-current threshold at 100 nA x W/L). Ron at that level is
80 kohm without mismatch and rises about threefold for each 50 mV of threshold: a device 2 sigma
high is in weak inversion. In P1 Cr's control plate starts at vcmfb_ref + (output - vcmo); with
the outputs swinging, the plate on the high side must deliver its charge through a source at cmc
(Vgs 0.93 V), the one on the low side pulls through a source at its own lower level (Vgs up to
1.2 V), so the refresh pulls cmc down more than up, the sinks draw less and the output common
mode sits high. At zero input the plates move little and the asymmetry is small.

**Fix.** See below (the bootstrapped phase of the control-side switches).
