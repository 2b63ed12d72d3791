# int: a low-noise resize of OTA1 broke the common mode at valid

**Seen** (attempt 3 of doc/notes/int-noise-over-budget.md, drawn, extracted, 2026-12-23):

- With the PMOS units at W = 1 L = 4 the top sources sat at 0.16 V drain-source at
  ss/-40 C/1.62 V (triode). Fix tried: PMOS cascode bias diode L 8 to 12 (0.21 V there).
- With the sinks and the vcmfb_ref replica at W = 1 L = 8, vcmfb_ref rose from about 0.62 V to
  0.82 V at ss/-40 C, and the CMFB control-side NMOS switches (gate at 1.62 V, source near
  0.85 V, body at 0) were nearly off: in the gain bench INT1's output common mode ran 683 mV
  above vcmo and the settle bench's summing node rested at 0.08 V. Fix tried: CMOS pairs
  (PMOS halves on p1_b and p2_b): gain 72.2 dB and settle 390 ns at ss/-40 C/1.62 V.
- Then the wake bench at ss (`signoff sim signoff/hiplet.toml wake --corner ss --samples 0`)
  gave a common mode at valid of 213 mV (first wake), 39 mV (second burst) and 21 mV (supply
  ramp) against 30 mV, and the dc bench at tt an active current of 49.5 uA against 50.

**Cause.** The long sinks have twice the gate area of the W = 2 L = 2 units on the control
node: the share of the output common mode that Cc passes to the sink gates fell from about
0.7 to about 0.4, and the common mode converges too slowly after a wake.

**Fix.** None kept: the resize was reverted. A low-noise sink needs Cc and Cr scaled with its
gate area, and the settling margin (390 ns against 450 with the larger pair) re-checked.
