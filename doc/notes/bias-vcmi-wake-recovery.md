# vcmi had not recovered when the integrators left reset

Seen: in the dc bench at tt (`signoff run signoff/hiplet.toml -j 8`, 2026-12-23, schematic),
vcmi fell to 23 mV at 11.3 us during the wake-up and was still at 0.142 V when int_rst fell
at 13.2 us (ss: 0.206 V at 14.2 us); it reached 0.27 V only near 16 us, one cycle before
valid. The rows passed (the output common mode had settled), but the integrators started
converting with their input common mode 0.13 V low.

Cause: while the macro is powered down the OTAs carry no current and their outputs float up
to vdd. When the bias starts, the common-mode feedback pulls the outputs down to vcmo, and
each output's fall of about 1 V pulls its summing node down through Ci (2.4 pF a side in
INT1, 0.5 pF in INT2); in reset those summing nodes are tied to vcmi, so about 6 pC comes out
of vcmi. Its buffer, a PMOS-input five-transistor OTA, can source at most its 1 uA tail:
about 6 us of recovery.

Fix: the vcmi buffer's tail is 8 units (2 uA) instead of 4. Measured at tt (`signoff sim
signoff/hiplet.toml dc --corner tt`, 2026-12-23, schematic): vcmi's dip is 0.100 V at 10.3 us
instead of 23 mV, and vcmi is at 0.257 V when int_rst falls at 13.2 us (0.278 V by 14 us);
the active current rose from 36.6 to 37.6 uA. Still open: vcmi is 20 mV low at the release
at tt; holding the integrator outputs near vcmo in power-down, or a class-AB buffer, would
remove the dip itself.
