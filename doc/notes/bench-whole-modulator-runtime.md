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

## 2026-12-23: trtol kept at ngspice's default under the co-simulated sequencer

Seen: the dc bench at ss took 731 s in the last CI run (eight runs at once on eight cores), and
796 s here (`signoff sim signoff/hiplet.toml dc --corner ss`, one ngspice thread, one other
whole-modulator run of the same kind beside it, machine load average 2.5 to 5 from other work).
About 440 timepoints a clock cycle, nearly all within 35 ns of each clock edge (the clock
generator's buffers, P2 falling, then P1 and the switches), with 4 Newton iterations each; the
quiet rest of the cycle runs at the 50 ns maximum step.

Cause: with any XSPICE device in the circuit (here the sequencer's bridges and its Icarus
co-simulation) ngspice lowers trtol, for the whole circuit, from its default 7 to 1 (the log says
"Reducing trtol to 1 for xspice 'A' devices"): the truncation-error bound on every analog step
is seven times tighter than ngspice's default. reltol, abstol and the rest stay at their defaults.

Fix: `set xtrtol=7` in benches/modulator_dc.inc's .control (dc and dcneg), which keeps ngspice's
own default (the log says "Override trtol to 7").

Tries, each first on a 40 us copy of the ss run (valid at 17 to 18 us, then 20 or 21 bits; not
committed), one ngspice thread, with at most one other run of this kind at once:

| configuration | wall time | timepoints | t_valid | bits after valid | i (those bits) |
|---|---|---|---|---|---|
| as committed (trtol 1 forced) | 132 s | 20630 | 18.05 us | 16 of 20 | 35.54 uA |
| xtrtol = 3 | 108 s | 12210 | 17.07 us | 16 of 21 (the same 20 bits, one cycle earlier) | 35.53 uA |
| xtrtol = 7 (kept) | 81 s | 6540 | 17.07 us | 16 of 21 | 35.38 uA |
| xtrtol = 7, maximum step 100 ns (dropped) | 75 s | 6357 | 17.07 us | 16 of 21 | 35.42 uA |

The longer maximum step was dropped: it saves 3% of the timepoints and no Newton iterations
(38110 against 38077), so its 6 s are within the spread of a shared machine.

Whole dc bench, 220 us, before and after (`signoff sim signoff/hiplet.toml dc --corner ss|tt
-j 1`, 2026-12-23, INT1 extracted, the rest schematic; two runs of mine at once, load average
2 to 5):

| corner | wall time | t_valid_us | ones_density | i_active_ua | u1cm_v | u2cm_v |
|---|---|---|---|---|---|---|
| ss, before | 796 s | 18.046 | 0.75521 (145) | 35.519 | 0.72453 | 0.71817 |
| ss, xtrtol 7 | 318 s | 17.070 | 0.75000 (144) | 35.402 | 0.72559 | 0.71954 |
| tt, before | 771 s | 16.093 | 0.75521 (145) | 48.393 | 0.74502 | 0.74151 |
| tt, xtrtol 7 | 314 s | 16.093 | 0.75521 (145) | 48.320 | 0.74663 | 0.74476 |

Ones density moves by at most one count of 192 and the active current by at most 0.12 uA. The
one cycle of t_valid at ss is the sequencer's sampling of bias_ok: in the run before, bias_ok
crossed vdd/2 7 ns after a clock rise (6.355 us), so a shift of nanoseconds in its slow start-up
decides the cycle; xtrtol 3 moves it the same way while leaving the bits after valid unchanged.
t_valid at ss is therefore good to one clock cycle in either setting.

dcneg shares the setting: at tt with xtrtol 7 it took 324 s and gave ones_density 0.25521 (49 of
192), i_active_ua 48.308, t_valid_us 16.093 (the CI run on a fresh clone, 2026-12-23, with trtol 1:
0.255208, 48.370, 16.0929). Not run here: dc at ff, dcneg at ss/ff, and CI's load of eight runs
at once. The wake bench (also co-simulated, 125 us at a 20 ns maximum step) still runs with trtol
1.
