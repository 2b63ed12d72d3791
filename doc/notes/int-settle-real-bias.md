# int: INT1 settled in 443 ns at ss/-40 C/1.62 V with the macro's own bias

**Seen** (settle bench rewritten to take ib, vcmi, vcmo and vcmfb_ref from hiplet_bias, ad-hoc
ngspice at ss, 1.62 V, -40 C, schematic, 2026-12-23): t_settle 443 ns at input common modes
0.85 and 0.90 V, with ib1 = 0.757 uA (the bench's ideal 1 uA gave 350 ns). Starting the step
from u1 = +0.56 V (the top of u1's range in conversion) instead of 0 changed it by under 1 ns.

**Cause**: the beta-multiplier's current falls about 24 % at slow and cold, and every current
of the OTA is a copy of ib1: the tail gave 6.7 uA there, so both the slew of the 0.55 pC per
side and the linear settling (gm near weak inversion is proportional to the current) slowed by
about the same factor. The bench's ideal source hid it.

**Fix**: the tail 26 reference units (was 19), the top sources 17 per side (was 12), the sinks
14 replica units per side (was 10), the cascodes widened in proportion (PMOS W = 14, NMOS
W = 28). With the bottom-plate resistors of int-kick-resistor.md: 368.8 to 370.5 ns at ss/-40 C/
1.62 V over the three input common modes (`signoff sim signoff/hiplet.toml settle --corner ss
--at vdd=1.62 --at temp=-40`, schematic with estimated loads, 2026-12-23). INT1 now draws
29.4 uA at tt (was 21.4 uA).
