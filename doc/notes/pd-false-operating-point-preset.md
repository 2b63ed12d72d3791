# pd: a false operating point once the common-mode presets were in the macro

**Seen.** `.ci/run` on a fresh clone of commit eec97b5 (2026-12-24): i_powerdown gave no value at
ss/85 C/1.62 V; benches/pd_leakage.py refused the run because the vdd current had not settled
(0.595 uA over the first three counted cycles, 0.338 uA over the last, bound 0.06 uA). The same
point without the two hiplet_cmpre instances (the sources of commit 14573e4, `signoff sim
signoff/hiplet.toml pd --corner ss --at vdd=1.62 --at temp=85`) gave 0.1796 uA, settled.

**Cause.** ngspice's operating point: the default start failed, gmin stepping completed on a false
point (the log says "Dynamic gmin stepping failed", then "True gmin stepping completed"), with
the presets' logic at mid-rail (hold 0.51 V, en_b 0.79 V), vcmfb_ref at 0.76 V and 0.16 A from
vdd; from there the transient relaxed over the whole 12 us (the CMFB control node c1 from 0.79 V
at 1 us to 0.40 V at 12 us, vcmi from 0.82 to 0.42 V), and that relaxation is what the bench read.
The deck had met the same kind of false point at ss/85 C/1.98 V before and starts Newton from the
macro's power-down state for it (benches/pd.sp).

**Fix.** The bench's start also holds the presets' hold low and hold_b high (en is low) and the
CMFB control nodes c1 and c2 at 0 V. `signoff sim signoff/hiplet.toml pd -j 6` (2026-12-24, all
six points): every run settled (early and late averages within 0.03 nA), i_pd_ua 0.0360 to 0.2813
uA, the same as before the presets to the digits printed (0.2813 at ff/85 C/1.98 V, 0.1797 at
ss/85 C/1.62 V).
