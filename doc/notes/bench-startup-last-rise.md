# bias_ok_early_v read bias_ok's last rise

Seen: reading benches/startup.sp against its row (bias_ok_not_early: bias_ok rises only after
the replica of OTA1's input stage has 90% of its tail current), the 1 ms ramp case took the
supply voltage at bias_ok's last rise. An early pulse that falls and rises again, as the
first cut of hiplet_bias produced at 0.68 V on that ramp (doc/notes/bias-ok-early-at-low-supply.md),
would read as a pass.

Cause: the measure scanned backwards from the end of the run for the last low-to-high step.

Fix: the bench takes the first point (with vdd above 0.3 V) at which bias_ok is above half
the supply, and prints the figure only if bias_ok is also high at the end. On the present
circuit the figures are unchanged (`signoff sim signoff/hiplet.toml startup --corner
tt,ss,ff`, 2026-12-23, schematic: 0.033 to 0.044 V over the twelve points), since bias_ok now
rises once.
