# startup bench: trapezoidal ringing made every corner read t_bias_us = 9

**Seen.** `signoff sim signoff/hiplet.toml startup --corner tt` first printed t_bias_us = 9 at
every sweep point. The dumped case a showed i(VM1), the ib1 diode's ammeter, alternating
between 1.60 uA and 0.47 uA on successive time points from 2 us to 11 us (its mean, 1.04 uA,
was the operating point), then clean after the supply PWL's breakpoint at 11 us.

**Cause.** Trapezoidal integration rings step to step on a node driven by large charge-based
MOS capacitances (the mirror gate line and the diode); the ringing survives until a breakpoint
restarts the integration. The settling check saw the ringing as a 50% error.

**Fix.** `.option method=gear` in benches/startup.sp (and in benches/switch.sp, which also
reads currents). After it case a settled in 2.16 us at tt, with the same final value.
