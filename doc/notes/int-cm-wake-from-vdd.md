# The common mode at valid after a long power-down (design review R15)

**Seen.** The sleep bench, which starts from the state a long sleep leaves (the integrators'
outputs at vdd, every stored charge leaked), read with the wake bench's cm_err_mv (the worse
integrator's |output common mode - vcmo| at valid's rise): 35.4 mV at ss, 19.6 mV at tt, 14.7 mV
at ff against the 30 mV of cm_at_valid; when int_rst falls INT1's common mode is 205.8 mV above
vcmo at ss (135.3 mV at tt, 99.2 mV at ff) and INT2's 181.7 mV (147.0, 120.0). With mismatch
(signoff's three samples) the same bench gives 12.7 to 20.8 mV at tt and 36.6 to 98.2 mV at ss.
The wake bench starts from an operating point, so cm_at_valid never saw it (12.5 mV at ss
there).

**Cause** (read from the ss run's waveforms, with the CMFB control nodes c1, c2, vcmfb_ref, vcmo
and vcmi saved; the tt run gives the same picture):
- In power-down the OTAs carry no current and their outputs float to vdd, while each CMFB control
  node (the sinks' gates) rests near 0 V: Cc holds about 1.6 V against the refresh's target of
  vcmo - vcmfb_ref (0.04 V at ss, 0.11 V at tt).
- en rises at 2 us and the bias is up by about 3 us, but bias_ok rises only at 7.3 us (its 2 us
  rising-edge delay after the bias is good) and clk_en three clock edges later (10.26 us: the
  two-flop synchroniser and clk_en's own flip-flop). For about 7 us the OTAs are biased with no
  common-mode loop: with the phases gated nothing refreshes Cc, the sinks stay off and the outputs
  stay at vdd.
- The first P1 lifts c1 from 0 to 0.66 V in one charge share; from then on c1 sits within a few
  mV of its balance (0.689 V at ss, which is also about the highest voltage that the control-side
  NMOS refresh switches, gate at vdd, pass at ss/-40 C/1.62 V), and the outputs come down by
  0.15 to 0.25 V a cycle.
- Each P2 recharges Cr by up to 0.9 V from vcmo and vcmfb_ref: over the reset cycles vcmfb_ref
  (a 1 uA diode, 0.69 V) falls to 0.22 V and vcmo (0.73 V) rises to 0.90 V at ss (0.15 V and
  0.95 V at tt), and neither has recovered at the P2's end, so Cr is
  charged to a wrong difference. INT1's error at the end of each P2 from clk_en at ss: 903, 746,
  615, 465, 319, 206 mV (0.65 to 0.83 a cycle); N_CM = 6 leaves 206 mV at the release, and the
  four cycles to valid 35 mV.

**Candidates.**
- Phases from bias_ok: run on a copy, three more cycles; 39.5 mV at the release and 11.3 mV at
  valid at ss. Not kept: the same large-signal start (doc/notes/seq-phases-from-bias-ok.md).
- Phases from en (the clock generator's clk_en pin on en in a copy of the ss deck, the sequencer
  unchanged, 2026-12-24): the refresh runs through the bias start-up, seven more cycles at ss;
  -6.5 mV at the release and 3.8 mV at valid at ss, vcmi never below 0.02 V. Not kept: the same
  large-signal start with fewer spare cycles at ff and tt (the bias starts sooner there), so its
  residual still hangs on the refresh ratio that a heavier CMFB gate load worsens; it would also
  take the phases' start away from bias_ok (the sequencer, its benches and its flow).
- N_CM counted from a common-mode-good comparison: not run. In the ss run above INT1 comes within
  10 mV of vcmo about five cycles after today's valid, so t_valid would be about 23 us at ss
  (25 us row), and the comparator would have to work at 0.69 V at ss/-40 C/1.62 V.
- Outputs clamped to vcmo while gated: not run. With the control node free the OTAs would push
  their current imbalance (0.1 to 1.5 uA each, design review R2) into vcmo's 1 uA buffer.

**Fix.** hiplet_cmpre (blocks/README.md), one for each integrator in hiplet_top: from en's rise
until clk_en rises, each output is tied to the integrator's CMFB control node by a bootstrapped
switch. The OTA's common mode is then a diode on its own sinks: it settles at their balance (near
vcmfb_ref), the outputs are tied together, and Cc is held at zero. When clk_en rises the switches
open before the first phase, and the refresh starts from an error of vcmo - vcmfb_ref (40 to
200 mV over the corners, with the switches' opening) in its linear range: no slewing, and the Cr
recharges stay small (vcmfb_ref no lower than 0.56 V, vcmo no higher than 0.75 V over the reset
cycles at ss and tt). The sequencer, the clock generator and the integrators are unchanged.
The opening itself moves each common mode: each pair of switches draws about 20 fC from the
control node as it opens (inside hiplet_bootsw the boot capacitor's bottom plate is pulled to vss
while the switch gate is still falling). Its sign and size depend on the timestep there: in two
runs of the same ss circuit (the instances in another order in the netlist) INT2's common mode
moved by +118 mV and by -62 mV and INT1's by +15 mV and -23 mV; the refresh removes it with the
rest.

**Runs** (2026-12-24; INT1 extracted from build/layout, the other blocks schematic; `signoff sim
signoff/hiplet.toml sleep --corner tt|ss|ff --samples 0 -j 1` and `--corner tt --samples 3
-j 2`; "before" is the same deck without the two hiplet_cmpre instances, plain ngspice with
signoff's .spiceinit):

| run | cm_err_mv before | after | INT1, INT2 at the release before (mV) | after | u_rel_mv after | run_max after |
|---|---|---|---|---|---|---|
| ss | 35.37 | 1.99 | +205.8, +181.7 | -13.2, -10.3 | 0.083 | 2 |
| tt | 19.55 | 3.50 | +135.3, +147.0 | -11.5, -5.5 | 0.051 | 2 |
| ff | 14.70 | 4.10 | +99.2, +120.0 | -15.2, -2.3 | 0.120 | 2 |
| tt, 3 samples | 12.71, 17.65, 20.81 | 3.60 to 5.90 | +109.7 to +139.3 (INT1) | -9.2 to -10.7 (INT1) | 0.137 to 0.208 | 2 |
| ss, 3 samples (no row) | 98.19, 68.08, 36.60 | 28.52, 26.34, 3.89 | +290.8 (INT1, sample 1) | -15.1, -10.8, -19.4 (INT1) | 0.108 to 0.212 | 2 |

INT1's error at the end of each P2 from clk_en with the fix: -88, -66, -39, -26, -17, -12 mV at
ss, -124, -79, -45, -25, -15, -10 mV at tt, -202, -112, -62, -35, -21, -13 mV at ff: 0.55 to 0.68
a cycle, so the release sees the start error times about 0.08. Under the wake bench's
truncation-error control (the ss deck without `set xtrtol=7`, plain ngspice) the ss figures are
cm_err_mv 1.43 mV (1.99) and -9.1, +2.7 mV at the release (-13.2, -10.3): the opening's
injection moves with the timestep, the figure at valid hardly.

The wake bench (`signoff sim signoff/hiplet.toml wake --corner ss --samples 0 -j 1`, `--corner
ff --samples 0 -j 1`, `--corner tt --samples 3 -j 2`; "before" is CI's run of 2feace0,
doc/notes/bench-wake-runtime.md):

| run | t_valid_us before | after | cm_err_mv before | after | vcmi_rel_mv before | after | pd_highs after |
|---|---|---|---|---|---|---|---|
| ss | 17.974 | 17.084 | 12.529 | 2.181 | 13.2 | 0.04 | 0 |
| tt | 16.107 | 16.107 | 17.904 | 4.712 | 19.1 | 0.93 | 0 |
| tt, 3 samples | 16.107 | 16.107 | 8.59 to 19.08 | 4.65 to 6.95 | | 0.70 to 1.30 | 0 |
| ff | 15.130 | 15.130 | 10.207 | 6.149 | 4.6 | 1.27 | 0 |

At ss wake 0's bias_ok edge now meets the clock one edge earlier (valid at 17.00 us instead of
17.97 us from en); vcmi at the release is now within about 1 mV of its settled value because the
outputs no longer fall through Ci during the reset cycles. The power-down bench at ff/85 C
(`signoff sim signoff/hiplet.toml pd --corner ff --samples 0 -j 1`): i_pd 0.281 uA, i_analog
2.98 nA at 1.98 V (i_pd 0.281 uA before). The dc bench at tt (`signoff sim signoff/hiplet.toml
dc --corner tt --samples 0 -j 1`): ones_density 0.7552, model_error 0.0052, i_active 49.41 uA;
the same deck without the two hiplet_cmpre instances (plain ngspice) gives i_active 49.38 uA and
ones_density 0.7500, so the preset costs about 0.03 uA in conversion. Both are above the 48.6 uA
that the README gives for CI's run of c346e98; that difference is not from this change and was
not run down.

At ss with mismatch (no row holds it: sleep_cm_at_valid_mismatch is at typical, as cm_at_valid's
is) the wake-up is settled too (INT1 -10.8 to -19.4 mV at the release), but samples 1 and 2 read
28.5 and 26.3 mV at valid. That is INT1's common mode in conversion, not the wake: in sample 1 its
value at the end of P2 follows the loop's state, -8 to +45 mV from cycle to cycle over the
36 cycles after valid (high when u1 is +0.22 V, low when it is -0.23 V; within a cycle the phase
edges move it by up to about 95 mV), and valid's instant falls on one of the high cycles. At ss
without mismatch the same swing is -10 to +4 mV. The common mode's dependence on u1 under
mismatch sits in INT1's CMFB (hiplet_int1), which this change does not touch.

**Sensitivity to the CMFB gate load.** The same decks with 28 more W = 2, L = 2 um NMOS gates on
c1 (INT1's sink gate load doubled, drains and sources on vss), plain ngspice: with the fix, INT1
at the release -9.2 mV at ss and -8.2 mV at tt, at valid -2.3 and 0.0 mV; the refresh ratio stays
0.55 to 0.67 a cycle in the first cycles. Without the fix the same load gives 243.9 mV at the
release and 40.9 mV at valid at ss (205.8 and 35.4 mV with today's load), 170.2 and 20.9 mV at tt
(135.3 and 19.6 mV). The residual is the start error (vcmo - vcmfb_ref plus
the switches' opening) times about the ratio to the power N_CM - 1: with a ratio of 0.75 a cycle
it would be about 48 mV at the release at ff and 15 mV at valid.

**The direct tie's excursion, and the pace.** The fix as first built (a bootstrapped switch
alone from each output to the control node) pulled the outputs from vdd to about 0.7 V within
about 0.2 us of en's rise, before vcmi's buffer ran, and through Ci took vcmi and the summing
nodes below ground (doc/notes/cmpre-direct-tie-below-ground.md): on the sleep bench's own
v_min at tt, -0.701 V (vcmi -0.629 V, s1p/s1n -0.700 V, s2p/s2n -0.632 V, below -0.2 V for
0.17 us; plain ngspice on the signoff-generated tt deck with the first cut's hiplet_cmpre,
2026-12-24). The runs in the tables above are that first cut. hiplet_cmpre now paces the pull
by a copy of the bias current (blocks/README.md): each output reaches the control node through
a limiter whose gate is the control node plus the Vgs of a diode carrying a known share of the
copy, and the copy charges the control node from vdd. The copy is zero until the bias runs,
so the outputs move only once vcmi's buffer drives (which at the same time lifts vcmi to
0.35 V at ss, 0.48 V at tt and 0.60 V at ff for about 1 us), and then at the copy over Cc.

Candidates weighed first (analysis only): a limiter with its gate on the hold signal (vdd) has
a saturation current that moves by about 36 times from ss/-40 C/1.62 V to ff/85 C/1.98 V with
its source on the control node (0.6 to 0.7 V, with body effect); a res_high_po limiter sized
for a few microseconds over Cc would be megohms (millimetres of 0.35 um poly); and the preset
started from bias_ok leaves two to three clock cycles before clk_en, too short for a fall
paced to vcmi's 8 Iu (about 6 pC through Ci in all at 2 uA is 3 us) without a limiter anyway.
A bias-derived copy gives a pace that scales with Iu as vcmi's buffer does, and holds nothing
back before the bias.

Runs of the paced preset (2026-12-24; INT1 extracted from build/layout, the other blocks
schematic; `signoff sim signoff/hiplet.toml sleep --corner ss|tt|ff -j 1` and `--corner tt
--samples 3 -j 1`, figures of benches/measure_sleep.inc; "direct tie" is the first cut):

| run | v_min (V) direct tie | paced | cm_err_mv paced | INT1, INT2 at the release (mV) | u_rel_mv | run_max |
|---|---|---|---|---|---|---|
| ss | -0.61 (summing node, plain ngspice, earlier run) | 0.0163 | 2.05 | -15.9, -6.7 | 0.084 | 2 |
| tt | -0.701 | 0.0165 | 2.60 | -16.6, -9.6 | 0.055 | 2 |
| ff | -0.69 (summing node, plain ngspice, earlier run) | 0.0075 | 3.86 | -27.4, +2.6 | 0.129 | 2 |
| tt, hiplet_cmpre listed as a cell | | 0.0163 | 2.58 | -24.1, -4.6 | 0.084 | 2 |
| ss, listed | | 0.0162 | 1.83 | -14.4, -0.6 | 0.088 | 2 |
| ss, 3 samples (listed, no row) | | 0.0128 to 0.0146 | 12.68, 25.58, 3.06 | -13.4 to -25.5 (INT1) | 0.088 to 0.228 | 2 |
| tt, 3 samples (listed) | | 0.0131 to 0.0149 | 4.20, 6.21, 2.62 | -12.9 to -24.5 (INT1) | 0.128 to 0.220 | 2 |

The first ss and tt rows ran with hiplet_cmpre brought in by hiplet_top's file, the ff and
listed rows with it as a listed cell (`signoff sim signoff/hiplet.toml sleep --corner ss -j 1`
ran ss and its three samples, where signoff printed sleep_v_min met at 0.0162 V) (the netlist's order differs; the switches' opening moves INT1's
common mode at the release by several mV with it, the figure at valid hardly).

The lowest value is the operating point's (ss, tt) or within 10 mV of it at en's rise (ff: vcmi
0.009 V at 2.07 us): vcmi and the summing nodes never go below the power-down state. The
preset's common mode ends about 0.1 V below the control node (0.598 V against 0.691 V at ss,
0.522 against 0.647 V at tt, 0.463 against 0.615 V at ff, INT1): the copy that Md puts into the
control node returns to the outputs through the limiters. The refresh therefore starts from
vcmo - vcmfb_ref plus about 0.1 V, and INT1's common mode at the release is -16 to -27 mV
(-11 to -15 mV with the direct tie); at valid the figure is 2.1 to 3.9 mV (2.0 to 4.1 mV).
INT1's common mode reaches within 0.1 V of its end in about 2 us at ss, 1 us at tt and 0.5 us
at ff after en's rise, so the path is settled at clk_en (9.28, 8.30, 7.33 us) at every corner.
The sampling capacitors' top plates (inner nets tp, tn of INT1's extracted netlist and of
INT2), saved in a plain ngspice run of the signoff-generated tt deck (2026-12-24; not a bench
figure: a bench reads only hiplet_top's nets): lowest -0.072 V (INT1's tp at 2.64 us, during the
preset) and -0.090 V (INT2's tn at 8.31 us, the first phase after clk_en), so above -0.2 V too;
ss and ff were not run this way.

The wake bench at ss (`signoff sim signoff/hiplet.toml wake --corner ss --samples 0 -j 1`):
t_valid_us 17.084 (17.084 with the direct tie), cm_err_mv 4.36 (2.18), vcmi_rel_mv 1.82
(0.04), pd_highs 0; at ff (`--corner ff --samples 0 -j 1`) t_valid_us 15.130 (15.130),
cm_err_mv 5.17 (6.15), vcmi_rel_mv 0.84 (1.27), pd_highs 0. The power-down bench at ff/85 C (`signoff sim signoff/hiplet.toml pd
--corner ff --samples 0 -j 1`): i_pd 0.281 uA at 1.62 V and 1.98 V (0.281 before), i_analog
3.05 nA at 1.98 V (2.98 nA); i_powerdown_stretch (0.2 uA) is missed by the sequencer's
0.278 uA of leakage, as before this change.
The dc bench at tt (`signoff sim signoff/hiplet.toml dc --corner tt --samples 0 -j 1`):
i_active 48.58 uA (49.41 with the direct tie, 49.38 without the preset, both plain ngspice with
hiplet_cmpre brought in by hiplet_top's file), ones_density 0.750, model_agreement 0.0052,
t_valid 16.093 us. The 0.8 uA below the direct tie's run is the 48.6 uA of CI's run of c346e98
again; it was not run down which of the listed cell's netlist or the pace moved it.

At ss with mismatch the figure at valid (12.7, 25.6, 3.1 mV; 28.5, 26.3, 3.9 mV with the direct
tie) is again INT1's conversion-time common mode, not the wake (INT1 within 26 mV at the
release in every sample).

**Left.** The preset's end common mode 0.1 V below the control node could be removed by
stopping the copy into the control node once it reaches the sinks' threshold; not built. The
rise of vcmi at the bias start (0.35 to 0.60 V for about 1 us) was seen, not run down. Not rerun
with the paced preset: the wake bench at tt (with its samples), the dc bench at ss and ff, the
sleep bench's v_min with the direct tie at ss and ff on the bench's own measure (the -0.61 and
-0.69 V above are the summing nodes' lowest from earlier plain runs).
