# int: OTA1 rebuilt with degenerated sinks, not taken yet (the fourth noise attempt)

**Where it is.** Commit 975874f, recorded in the project's history by the merge commit that
names it (its tree was not taken). `git diff HEAD 975874f -- blocks layout` shows the circuit and
the layout; its notes (int-sink-degeneration.md, int-cmfb-switch-body-effect.md,
macro-current-cut-int2-int1.md and the fourth attempt in int-noise-over-budget.md) are in that
commit's doc/notes/.

**What it changes.** OTA1's folding sinks keep their W 2 / L 2 units (the same gate load on the
common-mode feedback's control node) with each side's sources on a res_high_po Rk of about
10.7 kohm (0.14 V at tt), the NMOS cascode gates lifted by the same drop (a res_high_po chain
between the ib pin and the ib diode), the vcmfb_ref replica in hiplet_bias degenerated alike
on two units (1 uA more), its output held at vss in power-down; the CMFB's control-side
switches nfet_01v8 of W 4 um in an isolated p-well tied to vcmfb_ref; INT1 at 24 tail, 16
top-source and 13 sink units a side, INT2 at 3, 3 and 2. The drawn first integrator follows
it (DRC and LVS clean, `signoff run signoff/hiplet_int1.toml`: SIGNOFF PASS, int1_cm 16.3 to
18.8 mV against 2.6 mV before).

**What it gave** (signoff sim runs on that branch, 2026-12-24, INT1 extracted, the other blocks
schematic): OTA1's thermal noise 16.5 uV on the noise bench's figure at ff/85 C/1.98 V (13.2 uV
with the P2-sample referral and Rk's noise added by hand), flicker 13.1 uV at ss/85 C/1.62 V,
against 26.4 and 28.3 uV; settle_int1 385 ns at ss/-40 C/1.62 V; i_active 46.6 uA at tt from
the dc deck's own line; the model's peak SNDR 80.97 to 81.27 dB at ff/85 C/1.62 V with three
samples on an earlier form of it (low-Vt control switches, the model's measure of that time).

**Why it is not taken.**
- The locked row cm_at_valid_mismatch is missed: 37.7 mV at tt sample 2 on that branch, and
  39.9 mV at tt sample 3 with this step's common-mode preset merged in (`signoff sim
  signoff/hiplet.toml wake --corner tt --samples 3`, 2026-12-24); every wake of that sample is
  about 35 to 40 mV off, a steady common-mode error in conversion, not the wake-up. Cause seen:
  the degeneration makes the output common mode about 2.5 times as sensitive to the current
  mismatch between the sinks and the vcmfb_ref replica; which devices carry it was not run down.
- The dc bench's post script fails: the model's characterisation deck of the integrators finds
  no operating point with vcmfb_ref's power-down pull-down, so ones_density's model check,
  model_agreement, model_state and the model bench give no figure.
- The stab bench's operating-point check expects INT2's supply at 6.44 times its bias input; the
  smaller INT2 gives 4.96 (5.06 expected for its units), so the stab rows print ERROR.
- Not run on it: ones_density at ss and ff, stab at its other corners, ota1_offset, int1_ratio,
  i_powerdown, the sleep bench, the model's 24 points.

**Next.** Remove the pull-down (an ad-hoc wake at tt without it gave 12.3 mV) and find the
common-mode error's mismatch path (the bias copies W 0.5 / L 4 um, the replica units) before
the circuit is taken; then the stab check's ratio and every row again.
