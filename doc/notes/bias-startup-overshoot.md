# hiplet_bias: start-up overshoot let bias_ok rise with ib1 21% high

**Seen.** startup bench, case a (en step): ib1 peaked at 30 to 38 times its final value just
after en and relaxed over about 3 us; with a 0.5 pF / Iu/2 rising-edge delay bias_ok still rose
1.6 us after en at ff/85 C with ib1 21% above its final value (ib1_err_at_ok_pct).

**Cause.** The start-up NMOS pulls the PMOS gate line (about 3 pF of mirror gates) to 0.4 V
before the detector releases it; the line then recovers through the diode only. The delay's
charging current is itself a copy of the overshooting current, so it ran fastest exactly then.

**Tried.** A PMOS start-up injecting into vgn instead: no overshoot (peak 1.03 to 1.07), but the
core then took 8.3 us to settle at ss/-40 C (vgp discharged by Mn2 through Rs only). Tying the
start-up NMOS's source to vgn instead of vss: the core stuck at a false state (ib1 0.13 uA),
and the bench printed no t_bias_us, as intended.

**Fix.** Kept the NMOS kick to vss (fast: t_bias 2.9 to 3.7 us) and added an over-range detector
ry (a PMOS copy at 1/3 against a saturated replica of Mn2 at 1/2) that holds bias_ok low while
the core current is above ~1.5 times its regulated value, then a 2 us delay (Iu into 0.5 pF) and
a Schmitt trigger. bias_ok now rises 2.4 to 5.3 us after en with ib1 within 1 to 10% of final.
