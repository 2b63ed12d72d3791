# hiplet_bias: bias_ok follows a 20 us supply ramp to about 0.7 V before it falls (open)

**Seen.** The wake bench's supply-ramp wake (benches/wake.sp: vdd 0 to 1.8 V in 20 us with en
following it), `signoff sim signoff/hiplet.toml wake --corner tt --samples 0` on commit
c346e98's sources with the window computation of cf02812, 2026-12-24 (INT1 extracted, the other
blocks schematic), its wake.raw plotted by hand (not committed): bias_ok rises with the supply
from the ramp's start to about 0.7 V (about 7 us into the ramp), falls to 0, and rises for good
at about 16 us into the ramp (vdd about 1.5 V). While the supply is at 0 before the ramp, rst
and vcmi sit about 0.2 V below ground. valid stays low through the collapse and the ramp, and the wake's figures
(t_valid 9.0 us from the ramp's end, cm_err 4.8 mV) are met.

**Cause.** Not run down. doc/notes/bias-ok-early-at-low-supply.md describes the same first
rise on the startup bench's 1 ms ramp and its fix (pull-downs on the comparator nodes while the
start-up device acts, bias_ok only from a regulated core); a ramp 50 times faster may leave those
nodes high for longer than the pull-downs need. The below-ground nodes are capacitively coupled
to the falling supply.

**Fix.** None yet. The sequencer's reset is en AND bias_ok through a synchroniser, and at 0.7 V
the sequencer's cells do not run; no row reads bias_ok during a fast ramp. Listed with design
review R4 in doc/design_review.rst.
