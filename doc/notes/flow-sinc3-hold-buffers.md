# Decimator flow: 152 hold buffers from clock uncertainty on same-edge paths

Seen: the first run of flow/run_flow.sh (2026-12-24) put 152 dlygate4sd3_1 into the decimator
after the clock tree ("Found 131 endpoints with hold violations", 4_1_cts.log), 10% of its
1,420 logic cells; its library leakage on vdd_dec at ff_100C_1v95 read 13,274 nA. The
integrators' short register-to-register paths (a flip-flop, two gates, the next flip-flop:
about 0.5 ns at ff_n40C_1v95) met hold by less than the repair's target.

Cause: the SDCs set one clock uncertainty of 0.25 ns, which OpenSTA applies to hold as well as
setup, and the flow added its hold margin of 0.2 ns. Every path on one edge of the 1 MHz clock
needed about 0.5 ns over the library's hold time. Jitter of the MCU's clock moves both edges of
a same-edge hold check alike; only the tree's skew, which the propagated clock already holds,
bears on it.

Fix: set_clock_uncertainty -setup 0.25 and -hold 0.05 in flow/seq/constraint.sdc and
flow/sinc3/constraint.sdc, and HOLD_SLACK_MARGIN 0.1 in both configurations. The flow then
inserts no hold buffer ("No hold violations found"), and the worst hold slack over the four
Liberty ends is 0.163 ns for the decimator and 0.159 ns for the sequencer (both at
ff_n40C_1v95); the decimator's leakage line falls to 12,298 nA (doc/notes/flow-figures.md).
