# int: INT1's held output still moves by millivolts at the end of P1 at ss/-40 C/1.62 V

**Seen** (gain bench, `signoff sim signoff/hiplet.toml gain --corner ss --at vdd=1.62 --at
temp=-40`, schematic, 2026-12-23): the virtual-ground error at the end of P2 gives 3788
(71.6 dB) over the 0.675 V swing, but at the end of P1 only 245 (47.8 dB). The waveform: the
P1 start (INT2's Cs2 sampling u1, Cr across Cc) kicks the differential summing-node error to
-95 mV (u1 = +0.45 V) or +37 mV (u1 = -0.225 V), which falls to about 5 mV in 100 ns and then
only slowly, to 2.3 mV at the end of P1, while both outputs drift down together by about
40 mV; u1 itself moves by about 2.7 mV over that P1. The first cut (tail 19 units, kick
capacitors, no kick resistors) shows the same, worse: 175 at the end of P1 (ad-hoc, same
corner). The earlier AC gain bench, static in P1, could not see it.

**Cause** (not settled yet): a slow mode of the holding phase, with the output common mode
and the tail node drifting together; a likely path is the NMOS cascode bias (the ib diode,
W/L = 1/8, a few uS, loaded by the cascodes' gates), which the folding nodes' jumps at the P1
start disturb and which recovers in hundreds of ns at slow and cold.

**Done**: the gain bench takes the DC gain where the integrator has settled, at the end of P2
(a0_db), and prints the end-of-P1 figures beside it (a0_hold_db, a0_int2_hold_db). Open:
INT2 samples u1 at the end of P1 with this error (about 0.6 % of u1 at this corner); a
decoupling capacitor on the cascode bias, or a stiffer cascode bias, is the fix to try.
