# Reset short: the first cut's boost was not refreshed in power-down

**Seen.** In the design review of the first cut (R11): each integrator's reset short was one
hiplet_bootsw on rst, which stays on through power-down with the phases stopped, so its boost
capacitor is never refreshed there (hold droop about 0.2 V/ms at ff/85 C, bootsw-hold-droop.md)
while the outputs float at vdd. No bench showed it: every run started with a freshly booted
switch. An ad-hoc plain-ngspice run of the sleep bench's ff deck (2026-12-23, schematic) with
the first cut's short and the long-sleep operating point (rst high, outputs at vdd, the boost
node at its DC state) gave u1 = -0.13 mV and u2 = -0.89 mV at int_rst release and a longest run
of 2 bits: at ff the leaked gate sits near vdd, and the short conducts again once the CMFB
brings the outputs to vcmo. The review's failing case (outputs split by offset times gain while
the short is off) was not reproduced; ss with mismatch, where the leaked gate has the least
overdrive, was not run with the first cut's short.

**Cause.** A bootstrapped switch held on for an unbounded time relies on a stored charge.

**Fix.** hiplet_rstsw (blocks/README.md): a PMOS short on rst_b, which conducts while the
outputs float near vdd and needs no boost, in parallel with two bootstrapped shorts gated by
rst AND p1 and rst AND p2, each refreshed in the other phase while clk_en runs and off (its
boot capacitor charged from vdd) while the phases are gated. Runs with it (signoff sim, tt, ss,
ff, schematic, 2026-12-23): sleep bench u_rel_mv 0.137, 0.025, 0.110 mV and run_max 2 at tt,
ss, ff, and 0.009 to 0.169 mV and run_max 2 over 3 seeds at tt (`signoff sim
signoff/hiplet.toml sleep -j 2`); wake bench at tt t_valid 16.1 us, cm_err 9.95 mV (11.2 mV
worst of 3 seeds), held_low 0; pd bench at ff/85 C/1.98 V i_analog 2.49 nA, i_pd 0.281 uA. The
wake and pd runs were made before hiplet_bootsw lost its three ideal capacitors; the sleep runs
after.
