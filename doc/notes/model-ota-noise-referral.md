# model: OTA1's thermal noise was referred as for a reset integrator

**Seen.** benches/noise_post.py took OTA1's in-band thermal noise as
((1 + r)^2 t2 + r^2 t1)/OSR, r = Cp/Cs, t2 and t1 the OTA's wideband thermal variance at the
summing node in P2 and in P1 (design review R22). That form holds for an integrator whose summing
node is reset each cycle; this one's never is.

**Cause.** Charge balance on the summing node's island, end of P1 to end of P2 and back, gives
u1[n+1] = u1[n] + (Cs/Ci)(x - y) + ((Cs + Ct)/Ci) v2[n] + (1 + Cp/Ci)(v1[n+1] - v1[n]): the
charge that Cp takes at the end of P2 returns at the end of P1, so the P1 sample enters as a
first difference (out of band) and only the P2 sample, scaled by (Cs + Ct)/Cs, is referred to
the input.

**Fix.** In-band thermal^2 = ((Cs + Ct)/Cs)^2 t2 / OSR. Cs + Ct = Ci (1/b2 - 1/b1) from the
noise deck's feedback factors; Cs = a1 Ci from the step in the model's characterisation, and in
the noise bench (no step) Cs/Ci from the MIM area of the simulated netlist (noise_post's
cs_over_ci_of_netlist). The flicker term is unchanged. The model prints cs_ct_over_cs.
Test (tests/test_noise_referral.py): an integrator written as charges on nodes (Cs, Ct, Ci, Cp,
the OTA's noise held at the end of each phase, never reset) inside the ideal second-order loop,
Cp/Cs = 0.4, Ct/Cs = 0.07, 1 mV rms a phase, three draws of 2^18 samples: its in-band noise
and the model's with the new referral differ by 0.04 dB; the old form reads 2.5 dB more; noise
in P1 alone stays within 1 dB of the noiseless loop.

**Still open.** benches/noise.sp's header comments still describe the old expression (the deck
is not changed here).
