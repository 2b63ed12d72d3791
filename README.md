# Hiplet

Hiplet is a second-order switched-capacitor delta-sigma modulator, a hard macro for a SKY130
microcontroller. It digitises a 20 Hz to 4 kHz differential input at fs = 1.024 MHz
(OSR 128) to a 1-bit stream, on 1.62 to 1.98 V from -40 to 85 C. The MCU duty-cycles it:
while `en` is low the macro draws leakage only and holds `bs` and `valid` low; after `en`
rises, `valid` flags the first good bit after a counted wake-up.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po: a fully differential folded-cascode OTA with dynamic switched-capacitor
common-mode feedback (its control-side refresh switches on bootstrapped early phases) in two
bottom-plate-sampled integrators, a StrongARM comparator, a
beta-multiplier bias with start-up, power-down and a bias-good flag, a non-overlapping clock
generator with early phases, a common-mode preset that holds each integrator's outputs on its
common-mode feedback until the phases start, and a SystemVerilog wake-up sequencer
co-simulated in Icarus.
A Python model of the loop's errors and noise (model/), with its parameters from block
simulations at each corner, gives the peak SNDR; a sinc3 decimator to 8 kHz PCM (rtl/, on its
own supply) and the datasheet (`doc/datasheet.md`) come with it.

```
 vinp/vinn --1k--> [INT1 a1=0.25] --u1--> [INT2 a2=0.25, b2=0.125] --u2--> [COMP] --y--> bs
                      ^  Cs1 0.6p/Ci1 2.4p     ^  Cs2 .125p/Ci2 .5p        |   (y AND valid)
                      +------ DAC (vrefp/vrefn, selects timed by P2) <------+
 clk --> [CLKGEN: clk AND en, clk_en gate, non-overlap P1/P2, early P1e/P2e] --> switches
 en  --> [BIAS: beta-multiplier, start-up, power-down, vcmi, vcmo, vcmfb_ref, bias_ok]
 en, bias_ok, clk_seq --> [SEQ (SystemVerilog)] --> clk_en, int_rst, valid
 en, clk_en --> [CMPRE x2: outputs held on the CMFB control node from en until clk_en]
```

Blocks, ports and the contracts between them: `blocks/README.md`. The plan behind them is
the project's architecture (blocks, levels, budgets); the limits are the specification's,
locked in `signoff/hiplet.limits.toml`.

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit 3e1ef2d (empty
HOME, CI=true), 2026-12-26, exit 0 in 5235 s, which ran the README's test command (302 tests
passed, among them tests/test_layout_rules.py: no licon.15 on the three drawn cells in the kit's
KLayout deck with its front-end rules on, which the sign-off's DRC does not judge, and two on
the planted copy) and `signoff run` on `signoff/hiplet.toml`
(SIGNOFF OPEN, 52 of 57 items: every failing item listed in `signoff/pending`: the project's
bound on OTA1's offset at one of its three samples, the two project margin rows not yet met, the
plan's two noise rows missed after four recorded attempts; the three planted faults caught) and
on `signoff/hiplet_int1.toml` (SIGNOFF PASS: DRC zero in KLayout's deck and Magic's full rules
for hiplet_int1, hiplet_bootsw and hiplet_bootph, LVS match, extraction, its row int1_cm, the
layout fault caught). The commits after 3e1ef2d change documents, signoff/pending and plots,
and make the licon.15 test run its copy of the kit's deck on one thread (the deck asks four).
Netlists:
hiplet_int1 extracted from the drawn layout (capacitance only), with the copies of hiplet_bootsw
and hiplet_bootph inside it; the other blocks schematic (junction areas, estimated wire loads), so
INT2's switches and bootstrapped phases, its reset switches and the presets' switches are the
schematic cells, except in the switch bench and the active bench, which simulate the extracted
hiplet_bootsw and hiplet_bootph (the active bench every instance of the two in the macro, and a
copy of the sequencer's Yosys netlist on kit transistors beside the co-simulated sequencer, for
its supply current: benches/active.py); the sequencer co-simulated in Icarus; the model with
parameters from block runs at the same corner and sample. Corners: tt
(1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C); "ends" adds 1.62/1.98 V x -40/85 C at
each. (signoff's table says "on the schematic" for every row of signoff/hiplet.toml; its runs
hold the extracted hiplet_int1.) The CMFB's control-side refresh switches run on bootstrapped
early phases (hiplet_bootph) since this step, and the wake bench converts +0.5 FS DC through its
wakes (before: zero input): doc/notes/int-cmfb-refresh-switch-ss.md.

| row | limit | worst | where | netlist | state |
|---|---|---|---|---|---|
| sndr_peak (model, 20 Hz to 4 kHz, 3 samples) | >= 78 dB | 78.86 dB at -3.5 dBFS | ff, 85 C, 1.98 V, sample 2 (24 points: 78.86 to 80.25) | model, INT1 extracted | met (0.86 dB margin) |
| sndr_peak_stretch | >= 84 dB | 78.86 dB | as above | model | missed (stretch) |
| ones_density (dc, +0.5 FS) | 0.72 to 0.78 | 0.755 (145 of 192) | tt and ff (ss 0.750) | INT1 extracted | met |
| ones_negative_tt (dcneg, -0.5 FS) | 0.22 to 0.28 | 0.255 | tt | INT1 extracted | met |
| model_agreement (dc: model against transistors) | <= 0.02 | 0.0052 (one count of 192) | tt and ff (ss 0) | model and INT1 extracted | met |
| settle_int1 (x = -FS, y = +1, input CM 0.85/0.90/0.95 V) | <= 450 ns | 365.0 ns | ss, -40 C, 1.62 V | extracted | met (19% margin) |
| ota_gain (virtual-ground error at the end of P2) | >= 60 dB | 70.1 dB | ff, -40 C, 1.62 V | extracted | met |
| i_active (dc) | <= 50 uA | 47.55 uA | tt | INT1 extracted | met (2.45 uA margin; 48.47 uA on the active bench with every bootstrapped cell extracted and the sequencer's gates, row i_active_drawn) |
| i_powerdown (pd, + sequencer library leakage) | <= 1 uA | 0.281 uA | ff, 85 C, 1.98 V | INT1 extracted + 100 C Liberty | met |
| i_powerdown_stretch | <= 0.2 uA | 0.281 uA | ff, 85 C, 1.98 V | as above | missed (stretch) |
| t_valid (wake) | <= 25 us | 17.08 us | ss | INT1 extracted | met |
| cm_at_valid / cm_at_valid_mismatch (wake, +0.5 FS) | <= 30 mV | 16.66 / 13.43 mV | ff / tt sample 3 | INT1 extracted | met |
| held_low (wake) | 0 | 0 | every run | INT1 extracted | met |
| pm_dm1 / pm_cm1 (stab, both phases) | >= 60 / 45 deg | 85.2 / 68.5 deg | ff -40 C 1.98 V / ss -40 C 1.98 V | extracted | met |
| pm_dm2 / pm_cm2 | >= 60 / 45 deg | 86.3 / 73.7 deg | ff -40 C 1.98 V / ss -40 C 1.98 V | INT2 schematic | met |
| bias_startup | <= 10 us | 5.37 us | ss, -40 C, 1.62 V | schematic | met |
| logic_bench (sequencer bench, RTL and gates) | 0 failures | 0 | no corners | Icarus | met |
| logic_reset (unknown outputs after reset) | 0 | 0 | no corners | Icarus | met |
| logic_setup / logic_hold (routed, ss/ff at -40 and 100 C, 5% derate) | >= 0 ns | 2.418 / 0.159 ns | ss_n40C / ff_n40C | ORFS sky130hd | met |
| logic_routed (routing and antenna violations) | 0 | 0 | | ORFS sky130hd | met |

The project's own rows, same run:

| row | limit | worst | where |
|---|---|---|---|
| cm_at_valid_mismatch_ss (wake at ss, +0.5 FS, 3 samples) | <= 30 mV | 9.15 mV | ss sample 3 (8.02 to 9.15; 43.7 and 91.1 mV at samples 1 and 2 before the bootstrapped phases) |
| i_active_drawn (active bench: the dc deck with every hiplet_bootsw and hiplet_bootph extracted, plus the sequencer's gates on transistors) | <= 50 uA | 48.47 uA | tt (48.382 uA from vdd, 0.084 uA from the sequencer's gates; 50.36 uA before INT2's cut) |
| sndr_peak_margin (model, the locked row's 24 points) | >= 80 dB | 78.86 dB | ff, 85 C, 1.98 V, sample 2; 14 of 24 points under 80 dB: not met (signoff/pending) |
| i_active_margin (dc) | <= 47.5 uA | 47.55 uA | tt: not met (signoff/pending; 49.45 uA before INT2's cut) |
| model_state (dc: the model's equations one cycle from the transistors' state, 192 cycles) | <= 1.5 mV | 0.483 mV | ff (tt 0.402, ss 0.343) |
| model_a1 (the model's Cs1/Ci1 from its step characterisation) | 0.2475 to 0.2525 | 0.24935 | tt |
| sleep_cm_at_valid / _mismatch (common mode at valid after a long power-down) | <= 30 mV | 13.25 / 12.88 mV | ff / tt sample 1 |
| sleep_v_min (lowest of vcmi and the summing nodes after a long power-down) | >= -0.2 V | -0.0247 V | ff |
| sleep_u_release (and 3 seeds) | <= 25 mV | 0.11 / 0.13 mV | ff / tt sample 3 |
| sleep_first_bits (and 3 seeds) | <= 3 | 2 / 3 | every corner / tt sample 1 (2 at samples 2 and 3) |
| bootsw_ron (switch, extracted hiplet_bootsw) | <= 3000 ohm | 2633 ohm | ss, 85 C, 1.62 V |
| bootsw_stress (switch, extracted; largest device terminal pair on the boosted nodes while on, less vdd) | <= 0 mV | -175 mV (1.44 V) | ss, 85 C, 1.62 V |
| bootph_ron (switch, extracted hiplet_bootph; its switch at a 0.80 V source, ref 0.70 V) | <= 20 kohm | 4.48 kohm | ss, 85 C, 1.62 V |
| bootph_stress (switch, extracted hiplet_bootph; ref 0.80 V, channel 0.60 V, while on, less vdd) | <= 0 mV | -225 mV (1.40 V) | ss, 85 C, 1.62 V |
| clkgen_gap_min / _max (ends) | >= 5 / <= 15 ns | 7.01 / 13.37 ns | ff -40 C 1.98 V / ss -40 C 1.62 V |
| clkgen_early_min / _max (ends) | >= 2 / <= 5 ns | 2.49 / 4.66 ns | ff -40 C 1.98 V / ss -40 C 1.62 V |
| clkgen_runt (ends) | 0 | 0 | every point |
| comp_decide, comp_1mv | <= 100 ns, 1 | 8.22 ns, 1 | ss |
| comp_offset_sigma (8 seeds) | <= 33 mV | 15.9 mV | tt |
| ota1_offset (3 seeds) | within 4.7 mV | 6.01 mV | tt, sample 2: not met (signoff/pending; 2.46 mV sigma over 24 samples, doc/notes/ota1-offset-samples.md) |
| int1_ratio (Cs1/Ci1 against 0.25, 3 seeds) | within 1 % | -0.28 % | tt, sample 1 |
| vsum_min (settle, summing-node minimum, ends) | >= -0.2 V | -0.098 V | ss, -40 C, 1.98 V |
| bias_ok_not_early (ends) | >= 0 V | 0.033 V | ff, 85 C, 1.62 V |
| int1_cm (hiplet_int1.toml, extracted) | <= 30 mV | 4.14 mV | tt (ss 1.78, ff 4.02; the bench reads to about 2 mV, doc/notes/layout-rb-licon-npc.md) |
| sinc3_bench (decimator bench, RTL and gates) | 0 failures | 0 | no corners |
| sinc3_setup / sinc3_hold (routed decimator) | >= 0 ns | 290.16 / 0.163 ns | ss_n40C / ff_n40C |
| sinc3_routed | 0 | 0 | |
| ota1_noise_thermal (noise, estimate from .noise, the P2 sample scaled by (Cs + Ct)/Cs) | <= 8 uV | 19.80 uV | ff, 85 C, 1.98 V: missed after four recorded attempts (signoff/pending) |
| ota1_noise_flicker (same) | <= 12 uV | 28.27 uV | ss, 85 C, 1.62 V: missed after four recorded attempts (signoff/pending) |

Planted faults, each a patch applied by signoff to a copy and caught in that run:
bias_startup_swapped (the bias start-up device with gate and drain swapped; bias_startup gives
no value at any of its 12 points), seq_reset_without_bias_ok (the sequencer's reset from en
alone; failures of the logic bench), int1_ci1_missing_unit (one Ci1 unit left out of each
side of the drawn first integrator; the model's a1 0.333, row model_a1) and, in
hiplet_int1.toml, int1_ci1_extra_unit (a fifth Ci1 unit; LVS). The Ci1 fault does not fail
model_state (0.512 mV on a patched copy at tt, 2026-12-24, before this step): the dc post script
characterises the faulty netlist and the model agrees with it (doc/notes/model-state-row.md).

The model at the worst point (ff, 85 C, 1.98 V, mismatch sample 2; model/bench.py's run in that
CI): a1 0.2493, OTA gain 71.8 dB (INT1) and 68.8 dB (INT2) from the virtual-ground error at 13
output levels, INT2's b2 0.1217 from its own step, slew 11.6 V/us (the step's recovery after
the kick) and tau 19.1 ns over 473 ns of P2 less a 41.6 ns kick, Cs1 528 fF and Cs2 109 fF
(extracted, for kT/C at 358 K), (Cs1 + Ct)/Cs1 1.096, OTA1 noise 19.9 uV thermal and 25.7 uV
flicker in band, offsets 1.66 mV (OTA1) and 15 mV (comparator). sndr_peak_db is the best of a
grid from -6 to -1 dBFS in 0.5 dB steps, each point the same six noise draws. Its budget at
-3.5 dBFS (six draws, the ideal loop with one term added): ideal loop 83.30 dB, kT/C 81.98 dB,
OTA1 thermal 81.60 dB, OTA1 flicker 80.42 dB, finite gain, offsets, ranges and INT2's ratios
82.43 dB, settling 83.29 dB; all 78.86 dB. (At ff, 85 C, 1.62 V, sample 3, the worst point
before INT2's cut, this run gives 78.87 dB; before the cut that point read 78.82 dB and the
budget's gain line 83.42 dB.) OTA1's flicker, then its thermal noise and kT/C, set
the margin (design review R20, open; an OTA1 with degenerated sinks that reached about 81 dB is
recorded and not taken: doc/notes/int-ota1-degenerated-rebuild.md). Curves: `doc/datasheet.md`.

The dc bench's post script (model/dc_post.py, same run): model_error 0.0052, 0 and 0.0052 at
tt, ss and ff; model_state 0.402, 0.343 and 0.483 mV. In the fresh-clone run of 4cc25fa (the
bootstrapped phases with a keeper since taken out) the same script refused the dc run at ss: the
comparator stayed undecided through one counted P1 and decided after the bench had sampled bs
(doc/notes/comp-late-decision-dc-ss.md; a finding for a later step, nothing changed for it).

Printed without a row: the wake bench's cm_conv_mv (worst common-mode error at the P2 ends while
converting, int_rst's release to the window's end), 10.6 to 19.8 mV over tt, ss, ff and the six
samples (71.2 and 113.4 mV at ss samples 1 and 2 before the bootstrapped phases); its
vcmi_rel_mv (vcmi's distance from its settled value when int_rst falls), 0.42 to 3.69 mV; the
switch bench's stress_edge_max_v and ph_stress_edge_max_v (the same pairs over the turn-on and
turn-off edges, where each cell's cascode Mgc carries up to the boosted node's level plus Vt for
under a nanosecond while it discharges it), 1.70 to 2.14 V (hiplet_bootsw) and 1.72 to 2.14 V
(hiplet_bootph), worst at 1.98 V
(doc/notes/bootsw-cascode-stress.md); the flow bench's decimator leakage, 12.3 uA on vdd_dec at
ff_100C_1v95 (worst state of each cell, an upper bound; a datasheet line). The routed sequencer
holds 33 cells against the 23 of the Yosys netlist that the pd bench counts: about 0.39 uA with
the routed cells in place of 0.281 uA (doc/notes/flow-figures.md; not changed in the pd bench).

Mismatch rows: the kit's mismatch draws follow the netlist's device order, so a change to a
drawn block renumbers which chip each fixed sample is. OTA1's input offset over 24 samples at tt
is 0.88 mV mean and 2.46 mV sigma, 2 of 24 outside the 4.7 mV of ota1_offset (`signoff sim
signoff/hiplet.toml offset --corner tt --samples 24`, 2026-12-25; the sources before this step:
0.15 mV, 2.76 mV, 2 of 24): the row's three samples pass about 3 times in 4 (signoff/pending).

CI's time: 5235 s in all (signoff/hiplet.toml 5007 s with seven runs at once,
hiplet_int1.toml 125 s) on 8 cores; the active bench's one run started about 38 minutes in and
ran 46 minutes, alone (every other run done) for all but about its first minute. Its summed
single-thread simulation time (`flow/sim_time.py`, printed by CI) is 18,518 s = 5.14 h, with
dcneg at tt 677 s that day (711 s in the fresh-clone run of ef489d9, whose sum was 17,429 s;
408 s in that of 902d4fa, 10,113 s). The active bench takes 2,765 s: the whole macro at tt with
ngspice's finer truncation tolerance that the sequencer's gates on transistors need
(benches/active.py). Against the 1.5 hours that keep a 2-core CI machine on a slow day within
its 120 minutes: not met (doc/notes/bench-ci-time.md). By bench: wake 3,393 s (9 runs), active
2,765 s (1 run), model 2,379 s (26 runs), dc 2,067 s (3 runs, with the post script), settle
2,047 s, sleep 1,191 s, switch 834 s, gain 738 s, dcneg 677 s, offset 525 s, int1_cm 291 s, the
rest under 300 s each. flow/sim_time.py still prints its earlier aim of 3 hours.

![Whole-modulator waveforms at tt](doc/waves_tt.png)

The waveform plot: the dc bench at tt of the CI run named above (commit 3e1ef2d, hiplet_int1
extracted, the other blocks schematic), plotted by `python3 doc/plot_waves.py` from that run's
modulator.raw (`make waves` makes the same from a run of its own; not run in this step). Read on
the plot: en at 1 us, bias_ok at 4.8 us, clk_en at 7.3 us, int_rst falling at 13.2 us, valid at
17.1 us; the integrators' output common modes start near vdd (the operating point with en low),
are brought down by the common-mode preset once the bias runs and sit on vcmo (0.75 V) from about
10 us, before int_rst falls, with short dips at the phase edges (vcmo's own, R19); vcmi at about
0.28 V; u1 within -0.3 to +0.6 V and u2 within -0.2 to +0.2 V differential; the run ends one
cycle past the last counted cycle (206 us); in the four-cycle zoom p1 and p2 do not overlap. The
two model plots in the datasheet come from the same run's model.json at the worst point
(`python3 doc/plot_model.py RUN/model.json doc`).

The drawn first integrator: doc/layout.md (a PNG made from the GDS by `make layout-png`).
The crossings of the ranges (slow and cold at high supply, fast and hot at low supply,
passives against the transistors), run outside CI by `make crossings` on 2026-12-25 on the
sources of commit ee36a61 (the six benches, hiplet_int1 extracted): every row met at the four
crossings (doc/results/crossings.md); bootph_ron 1.6 to 8.5 kohm, worst at ss/-40 C/1.62 V with
the passives low, and bootph_stress -302 to -322 mV. Against the same day's run with the
control-side switches at W 0.42 um and the 1e14 ohm shunt (which missed bootph_ron there, 38.3
kohm), settle_int1 moved by at most 0.2 ns, vsum_min by 2.1 mV and ota_gain by 0.007 dB.

## Set-up and use

This project needs `signoff`, the sign-off command installed on this kind of machine (with
ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`), and Python with numpy (`make test`
installs pytest and numpy where they are missing). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

On a fresh machine, from a clone:

    make main      # the whole modulator at typical on transistors, printing its figures (about 6 min)
    make test      # the project's own tests

Other targets: `make signoff` (`signoff run` on each configuration in `signoff/`),
`make logic` (the logic bench: sequencer bench, reset test and decimator bench),
`make flow` (the sequencer and the decimator through the kit's OpenROAD flow, about 5 minutes),
`make layout` (the drawn first integrator, its bootstrapped switch and phase, GDS under build/),
`make layout-png` (doc/layout_int1.png from that GDS), `make crossings` (doc/results/crossings.md),
`make switch` (switch bench at tt, ss and ff, recorded in `doc/results/switch.md`),
`make waves` (the whole-modulator waveform plot, `doc/waves_tt.png`). CI is `.ci/run`.

## Repository

| folder | what |
|---|---|
| blocks/ | one subcircuit a file; `hiplet_top.spice` wires the macro |
| benches/ | plain ngspice decks (the locked benches and the project's own), their measurement includes and post scripts; `logic.sh` and `logic/` (the logic's Icarus benches), `sinc3_ref.py` (the decimator's reference words) |
| rtl/ | the wake-up sequencer and the sinc3 decimator (SystemVerilog) |
| flow/ | `synth.tcl` (the Yosys script of `make rtl`), the OpenROAD flow script with each design's configuration and constraints (seq/, sinc3/), the switch-bench corner script, the crossings configuration and script, `sim_time.py` (CI's summed simulation time) |
| signoff/ | `hiplet.toml` (cells, benches, the project's rows, faults), `hiplet_int1.toml` (the drawn cells: DRC, LVS, extraction, the row int1_cm), the locked limits, `pending` |
| tests/ | pytest tests of the measurement code; `cases/` holds inputs written here, `faults/` the planted-fault patches |
| doc/ | `datasheet.md`, `design_review.rst` (review findings and their tests), `layout.md`, `notes/` (design failures, cause and fix), `results/`, the plots and their scripts (`plot_model.py`, `plot_waves.py`) |
| layout/ | `hiplet_int1.py`: the klayout.db script that draws hiplet_int1, hiplet_bootsw and hiplet_bootph |
| model/ | the Python model (`hiplet_model.py`), its SNDR measurement (`sndr.py`), the block characterisations that give its parameters (`characterise.py`), the model bench (`bench.py`, command bench `model`) and the dc bench's post script (`dc_post.py`, model_error) |
