# Whole-modulator runs were too slow for the 10-minute bound

Seen: the first dc bench with every block at transistor level (about 600 MOS devices, the
sequencer co-simulated) took 22.7 min for 220 us at tt (`signoff sim signoff/hiplet.toml dc
--corner tt`, 2026-12-23, with other simulations sharing the machine). The plan allows 10 min
single-threaded at ss.

Cause: `.tran 1n 220u` set a 1 ns maximum step over the whole run; after that was lifted,
about 650 timepoints a cycle remained, nearly all in the 25 ns after each clock edge, and the
device evaluation (matrix load) took two thirds of the time. Gear integration rejected about
28% of its timepoints.

Fix: maximum step 50 ns (the sources' breakpoints still set fine steps at every edge), and
`.options method=trap bypass=1 klu`. On 30 us of the same run at tt: 87 s (Gear, default
solver, bypass) against 53 s (trap, bypass, KLU). The 220 us dc bench then took 8 min 23 s at
tt and 8 min 40 s at ss, one ngspice thread each, two runs at once on an otherwise idle
machine. Ones density at tt: 0.745 with trap against 0.750 with Gear (one count of 192).

Still open: under CI's load (eight runs at once on eight cores) the same dc run at ss took
513 s, 586 s, 705 s and 669 s in four whole runs on 2026-12-23; the last two (CI on a fresh clone) are over the
10 min.
Fewer timepoints per clock edge (fewer devices switching in the clock generator and the
bootstrapped switches) is the next lever.
