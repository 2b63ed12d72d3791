# Block benches: fixed small steps and the default solver held CI over its 30 minutes

**Seen.** CI's whole run on `signoff/hiplet.toml` (8 cores, one ngspice thread a run) spent
about 1810 s simulating, over its 30-minute aim. Of the block benches, clkgen took about 250 s
a run (12 runs), settle 240 s (12), gain 120 s (12), offset 230 s (3), sleep 160 s (6).

**Cause.**
- clkgen: `.tran 0.05n 8789.0625n` with no maximum step; ngspice then takes the print step as
  its maximum, so it stepped at 0.05 ns through 8.8 us of mostly quiet circuit (about 176,000 points).
- settle and gain: reltol 1e-5 over 14.6 us (three times in settle, once per input common mode)
  and 17.6 us, at 2 ns maximum step; about 70% of the time is the devices' evaluation (matrix
  load), the rest the default sparse solver (ngspice's `rusage`, one input common mode of
  settle at ss: 18,182 timepoints, 2,543 rejected, 72 s of which 50 s matrix load).

**Fix** (each figure checked against the bench before the change, same corners):
- clkgen: maximum step 1 ns, `.options method=trap klu reltol=1e-4 trtol=1`. The sources'
  breakpoints and the truncation-error control still set steps of a few ps at each edge; the
  tighter truncation control (trtol 1, default 7) and reltol 1e-4 are what hold the timing.
- settle, gain, offset: `.options method=trap klu bypass=1` (trap is ngspice's default; it is
  named so that the deck says it), maximum steps kept (2 ns, 2 ns, 5 ns).
- sleep: not changed (it already runs trap, bypass and KLU at a 20 ns maximum step).

**Tolerances**, from the rows' margins: clkgen's timing figures within 10 ps (the tightest
margin, early_max at ss/-40 C/1.62 V, is 339 ps; the gap rows have 2 ns and more); its currents
within 1% (no row of their own; 1% is 0.05 uA of the 1.6 uA margin of the macro's i_active);
its power-down current (0.16 to 0.46 nA, no row; 1 uA macro limit) within 10%. settle's
t_settle within 1 ns (90 ns of margin at ss), vsum_min and kick within 1 mV (vsum_min has
90 mV of margin). gain's four figures within 0.1 dB (about 10 dB of margin against 60 dB).
offset's ratio_err_pct within 0.01% (0.49% of margin against 1%), vos_ota1_mv and vos_int1_mv
within 0.02 mV (1.7 mV of margin against 4.7 mV), i_int1_ua within 0.1%, u1cm_err_mv within
0.1 mV.

**Runs.** `signoff sim signoff/hiplet.toml BENCH --corner ss --at vdd=1.62 --at temp=-40 -j 2
--out DIR` and the same with `--corner ff --at vdd=1.98 --at temp=85`, 2026-12-23. Netlists:
clkgen holds hiplet_clkgen and hiplet_bias, schematic; settle, gain and offset hold INT1
extracted from the drawn layout (build/layout/hiplet_int1.gds present) and the other blocks
schematic. Time: from run.sp written to run.log closed, two of these runs at once on a machine
shared with other simulations (so times are comparable within a row, not exact).

| bench, corner | before (s) | after (s) | figures before | figures after | largest move |
|---|---|---|---|---|---|
| clkgen ss/1.62 V/-40 C | 267 | 26 | gap 13.370/13.372, early 4.659/4.661, erise 0.027, edge 2.1235 ns; runt 0, pd_quiet 1; 3.65683/1.00262 uA, 0.1584 nA | gap 13.365/13.367, early 4.659/4.659, erise 0.028, edge 2.1287 ns; runt 0, pd_quiet 1; 3.65793/1.00372 uA, 0.1531 nA | 5 ps; 0.1%; pd -3.4% |
| clkgen ff/1.98 V/85 C | 251 | 22 | gap 7.310/7.313, early 2.750/2.751, erise 0.014, edge 1.0050 ns; 0, 1; 4.65593/1.41189 uA, 0.4603 nA | gap 7.304/7.305, early 2.750/2.751, erise 0.014, edge 1.0047 ns; 0, 1; 4.65826/1.41423 uA, 0.4509 nA | 8 ps; 0.17%; pd -2.0% |
| settle ss/1.62 V/-40 C | 317 | 211 | t_settle 360.469 ns, vsum_min -89.22 mV, kick 324.415 mV | 360.587 ns, -89.31 mV, 324.445 mV | 0.12 ns; 0.08 mV |
| settle ff/1.98 V/85 C | 265 | 187 | 204.935 ns, +5.117 mV, 229.917 mV | 204.926 ns, +5.043 mV, 229.964 mV | 0.01 ns; 0.07 mV |
| gain ss/1.62 V/-40 C | 114 | 90 | a0 71.4938, int2 69.4557, hold 49.0051, int2 hold 69.4129 dB | 71.4930, 69.4125, 49.0023, 69.4409 dB | 0.043 dB |
| gain ff/1.98 V/85 C | 105 | 70 | 71.4755, 69.9181, 71.3657, 69.7572 dB | 71.4743, 69.9359, 71.3599, 69.7107 dB | 0.047 dB |
| offset ss/1.62 V/-40 C, sample 1 | 327 | 175 | vos_ota1 -1.2227 mV, a1 0.248874, ratio_err -0.450474%, vos_int1 -0.732033 mV; 20.9858 uA, -1.34469 mV | same op figures; a1 0.248874, -0.450579%, -0.734437 mV | 0.0001%; 2.4 uV |
| offset ss/1.62 V/-40 C, sample 2 | 313 | 222 | 2.92987 mV, 0.248726, -0.509707%, 3.96829 mV; 23.8907 uA, 6.99376 mV | same op figures; 0.248725, -0.509996%, 3.96634 mV | 0.0003%; 2.0 uV |
| offset ff/1.98 V/85 C, sample 1 | 276 | 165 | -1.18624 mV, 0.249681, -0.127434%, -0.359695 mV; 39.2353 uA, -0.544964 mV | same op figures; 0.249681, -0.127586%, -0.361778 mV | 0.0002%; 2.1 uV |
| offset ff/1.98 V/85 C, sample 2 | 273 | 163 | 2.96808 mV, 0.249673, -0.130612%, 4.66184 mV; 42.7431 uA, 7.54486 mV | same op figures; 0.249673, -0.130711%, 4.66047 mV | 0.0001%; 1.4 uV |

The offset runs used `--samples 2` (signoff sim takes 0 or 2 and more), fixed seeds, so each
sample is the same draw before and after; its operating-point figures are unchanged to the last
digit.

On clkgen the "before" run is itself not exact: ad-hoc runs of the same deck (plain ngspice on
the run.sp of the runs above) at trtol 1, reltol 1e-5 and 0.2 ns maximum step gave gap 13.369/
13.371 ns at ss (before: 13.370/13.372) but 7.305/7.306 ns at ff (before: 7.310/7.313; at
reltol 1e-6 and 0.1 ns: 7.305/7.307), so the kept setting is within 4 ps of the converged
figures at both corners, and within 8 ps of the old deck.

**Tried and not kept.**
- clkgen, 1 ns maximum step at default tolerances (with or without bypass, trap or Gear): 11 to
  20 s, but the gap moved by 78 to 103 ps, edge_max by 50 ps and the power-down current by 67%.
- clkgen, 0.2 ns at default tolerances: early moved by 34 ps (76 s).
- clkgen with bypass at trtol 1, reltol 1e-4: no faster (19 s), power-down current -12%.
- clkgen at 5 ns maximum step (trtol 1, reltol 1e-4): 13 s, timing within 7 ps, but the core
  current +0.8% and the power-down current -14%.
- settle with a 5 ns maximum step (KLU, bypass): t_settle moved by -2.25 ns at ff (tail points
  too far apart for the last-exit measure) and +0.8 ns at ss for vcm 0.90; 10 ns moved it by
  -6.8 ns at ss. The 2 ns step stays.
- settle with KLU alone (one common mode at ss): figures identical to the last digit, 74 s
  against 79 s; bypass brings it to 57 s.

**Still open.** sleep was not changed or rerun. CI's whole run was not rerun here: from the
run times above, the block benches' compute falls from about 8,000 to about 3,800 core-seconds
(clkgen 12 x 25 s, settle 12 x about 170 s, gain 12 x 80 s, offset 3 x about 180 s), an
estimate only, until a whole run measures it.
