# wake: a fixed 125 us timeline spent half its timepoints where nothing was read

**Seen.** In the CI run of commit 2feace0 (2026-12-24, eight runs at once on eight cores) the
wake bench took 570 to 615 s a run, 3,531 s of the 13,490 s summed over CI, the largest share
(doc/notes/ci-sim-time-over-aim.md). Run alone on the same machine (`signoff sim
signoff/hiplet.toml wake --corner tt --samples 0 -j 1`, 2026-12-24) the tt run took 368 s:
40,273 timepoints over 125 us.

**Cause.** The timepoints gather where the integrators switch: about 2,100 in every 5 us with
clk_en running (about 410 a cycle), about 500 in 5 us in power-down, in the supply's collapse
and on its ramp (counted from the CI run's wake.raw at tt). ngspice sets trtol 1 for the whole
circuit when XSPICE devices are present, and the bench keeps it (below). Each wake's window ran
on for 10 to 21 us after valid, converting at x = 0, though every figure is read at valid's rise
or at int_rst's release before it; only vcmi's settled value (the mean over the window's last
two cycles) and room for a valid as late as the row's 25 us used that stretch.

**Fix.** The control block of benches/wake.sp runs the transient in pieces. It stops where
valid rises (`stop when v(valid) > v(vh)`, vh a source at half the supply) or where a wake has
had 26 us without it; it then adds the next event to the corners of the en and supply PWL
sources (`alter @ven[pwl] = [...]`, `alter @vdd[pwl] = [...]`) and resumes: en falls at te, 2 to
3 cycles after wake 0's valid, for 2 us; the supply falls at tc, 2 to 3 cycles after wake 1's
valid (0.1 us fall, 5 us at 0, 20 us ramp, en following); the run ends 3 cycles after wake 2's
valid. te and tc are 40 us and 70 us plus whole clock cycles, the phase of the first form's
fixed times, so each wake meets the clock as before. A wake that gets no valid within 26 us
stops the sequence there; the measurement then prints an ERROR and no figure, as before. The
deck hands the measurement its windows and held-low sample instants as vectors (t_en, t_from,
t_to, t_low); benches/measure_wake.inc no longer holds times of its own, and
tests/test_wake_measure.py gives them in each of its decks (two new cases: a wake the run did
not reach, a held-low instant that cannot be read).

**Failures met on the way.**
- A first, fixed timeline shortened to 109 us (the windows 26 us from each en rise, the later
  edges moved by 10 and 12 us) moved t_valid at tt from 16.107 to 16.341 us: en met the clock at
  another phase, and the sequencer counts from the clock edge after en. Moving the edges by whole
  cycles (9.766 and 11.719 us) gave the first form's phases; then the event-driven form above
  (17 % fewer timepoints for the fixed 109 us, 49 % for the event-driven run).
- The first event-driven form set te and tc as the voltages of two DC sources read by B-source
  expressions for en and the supply (`min(1, max(0, (time - v(te)) / 2n))` and the like). At tt
  and ff it gave the figures below; at ss it had not reached wake 0's valid after 373 s (a plain
  8 us run of the same deck had not ended after 111 s, against 15 s with a constant supply
  and a PWL en). The PWL
  sources with `alter` replaced them. ngspice sets no breakpoint at corners added by `alter`: an
  added 2 ns en edge is crossed in one timestep (at most 20 ns); the sequencer samples en on clock
  edges about 0.4 cycle away from it.

**Runs** (2026-12-24; INT1 extracted from build/layout, the other blocks schematic; `signoff sim
signoff/hiplet.toml wake --corner tt --samples 3 -j 4 --out ...` and `--corner ss,ff --samples
0 -j 2`, six runs at once; "before" is CI's run of 2feace0):

| run | before: t_valid per wake (us) | after | before: cm_err per wake (mV) | after | timepoints before / after |
|---|---|---|---|---|---|
| tt | 16.021, 16.107, 9.007 | the same | 17.904, 4.787, 4.518 | 17.904, 4.815, 4.770 | 40,273 / 20,676 |
| tt sample 1 | 16.021, 16.107, 9.007 | the same | 8.591, 2.378, 2.892 | 8.591, 2.864, 2.587 | / 20,751 |
| tt sample 2 | 16.021, 16.107, 9.984 | the same | 15.705, 7.054, 6.906 | 15.705, 6.863, 6.773 | / 20,764 |
| tt sample 3 | 16.021, 16.107, 9.007 | the same | 19.077, 6.073, 6.172 | 19.077, 6.083, 5.939 | / 20,832 |
| ss | 17.974, 17.084, 13.890 | the same | 12.529, 2.603, 3.069 | 12.529, 2.904, 3.501 | / 22,740 |
| ff | 15.044, 15.130, 6.077 | the same | 10.207, 6.544, 6.069 | 10.207, 6.428, 6.297 | / 19,715 |

The figures of the rows (the worst wake) are the same to the last digit: t_valid_us 16.1066,
17.9741, 15.1298 us; cm_err_mv 17.9041, 12.5289, 10.2065 mV and 8.59 to 19.08 mV on the
samples; pd_highs 0. Wakes 1 and 2 follow a shorter history and move by up to 0.49 mV (within
the 1 mV that doc/notes/bench-ci-time.md set for this bench). vcmi_rel_mv (a reading, no row)
falls from 24.2 to 19.1 mV at tt, 16.8 to 13.2 mV at ss, 5.8 to 4.6 mV at ff: vcmi's settled
value is now its mean 1 to 3 cycles after valid, where it was 10 to 20 us later, and vcmi still
creeps by about 1 mV after valid. The six runs took 4 min 1 s (tt and samples) and 4 min 10 s
(ss, ff) of wall time together, against 6 min 7 s and 6 min 22 s for the 109 us fixed form
under a heavier load (eight runs at once).

The path where a wake gets no valid: the CI run's tt deck (commit c346e98) with en held low,
a plain ngspice run with signoff's .spiceinit, 2026-12-24: the run stopped at 30 us (13 s), and
the measurement printed an ERROR for each wake's valid and int_rst and for the held-low samples,
and no figure.

**Tried and not kept.** Gear with `set xtrtol=7` (109 us fixed form; ss and tt samples 1, 2,
signoff's .spiceinit): about 22,000 timepoints, but cm_err_mv at tt sample 1 went from 8.59 to
16.32 mV (trapezoidal with xtrtol 7 gave 16.32 mV in the earlier try), at sample 2 from 15.71 to
16.80 mV and at ss from 12.53 to 13.69 mV. The common mode at valid moves by several mV on the
mismatch samples with the truncation-error control, whichever the method: the bench keeps trtol
1.
