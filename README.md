# Hiplet

Hiplet is a second-order switched-capacitor delta-sigma modulator, a hard macro for a SKY130
microcontroller. It digitises a 20 Hz to 4 kHz differential input at fs = 1.024 MHz
(OSR 128) to a 1-bit stream, on 1.62 to 1.98 V from -40 to 85 C. The MCU duty-cycles it:
while `en` is low the macro draws leakage only and holds `bs` and `valid` low; after `en`
rises, `valid` flags the first good bit after a counted wake-up.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po: a fully differential folded-cascode OTA with dynamic switched-capacitor
common-mode feedback in two bottom-plate-sampled integrators, a StrongARM comparator, a
beta-multiplier bias with start-up, power-down and a bias-good flag, a non-overlapping clock
generator with early phases, and a SystemVerilog wake-up sequencer co-simulated in Icarus.

```
 vinp/vinn --1k--> [INT1 a1=0.25] --u1--> [INT2 a2=0.25, b2=0.125] --u2--> [COMP] --y--> bs
                      ^  Cs1 0.6p/Ci1 2.4p     ^  Cs2 .125p/Ci2 .5p        |   (y AND valid)
                      +------ DAC (vrefp/vrefn, selects timed by P2) <------+
 clk --> [CLKGEN: clk AND en, clk_en gate, non-overlap P1/P2, early P1e/P2e] --> switches
 en  --> [BIAS: beta-multiplier, start-up, power-down, vcmi, vcmo, vcmfb_ref, bias_ok]
 en, bias_ok, clk_seq --> [SEQ (SystemVerilog)] --> clk_en, int_rst, valid
```

Blocks, ports and the contracts between them: `blocks/README.md`. The plan behind them is
the project's architecture (blocks, levels, budgets); the limits are the specification's,
locked in `signoff/hiplet.limits.toml`.

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit b64e007 (empty
HOME, CI=true), 2026-12-23, which ran `signoff run` on `signoff/hiplet.toml` (SIGNOFF OPEN: 33
of 42 spec items passed, the rest in `signoff/pending`; the planted fault caught) and
`signoff/hiplet_int1.toml` (SIGNOFF PASS: DRC zero in KLayout's deck and Magic's full rules, LVS
match, extraction, its two rows, the layout fault caught), 1545 s in all. Netlists: hiplet_int1
and hiplet_bootsw extracted from the drawn layout (capacitance only); the other blocks
schematic (junction areas, estimated wire loads); the sequencer co-simulated in Icarus.
Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C); rows with supply and
temperature ends add 1.62/1.98 V x -40/85 C at each. (signoff's table says "on the
schematic" for every row of signoff/hiplet.toml; its runs hold the extracted hiplet_int1.)

| row | limit | worst | where | netlist | state |
|---|---|---|---|---|---|
| ones_density (dc, +0.5 FS) | 0.72 to 0.78 | 0.755 (145 of 192) | tt, ss and ff alike | INT1 extracted | met |
| ones_negative_tt (dcneg, -0.5 FS) | 0.22 to 0.28 | 0.255 | tt | INT1 extracted | met |
| i_active (dc) | <= 50 uA | 48.6 uA | tt | INT1 extracted | met (1.4 uA margin, doc/notes/macro-active-current-margin.md) |
| i_powerdown (pd, + sequencer library leakage) | <= 1 uA | 0.281 uA | ff, 85 C, 1.98 V | INT1 extracted + 100 C Liberty | met |
| i_powerdown_stretch | <= 0.2 uA | 0.281 uA | ff, 85 C, 1.98 V | as above | missed (stretch) |
| t_valid (wake) | <= 25 us | 17.97 us | ss | INT1 extracted | met |
| cm_at_valid / cm_at_valid_mismatch (wake) | <= 30 mV | 17.9 / 19.1 mV | tt / tt sample 3 | INT1 extracted | met |
| held_low (wake) | 0 | 0 | every run | INT1 extracted | met |
| settle_int1 (x = -FS, y = +1 from u1 = +0.56 V, input CM 0.85/0.90/0.95 V) | <= 450 ns | 361.1 ns | ss, -40 C, 1.62 V | extracted | met (20% margin) |
| ota_gain (gain, virtual-ground error at the end of P2) | >= 60 dB | 70.1 dB | ff, -40 C, 1.62 V | extracted | met |
| pm_dm1 / pm_cm1 (stab, both phases) | >= 60 / 45 deg | 86.1 / 67.0 deg | ff -40 C 1.98 V / ff -40 C 1.62 V | extracted | met |
| pm_dm2 / pm_cm2 | >= 60 / 45 deg | 84.7 / 67.9 deg | ff -40 C 1.98 V / ss -40 C 1.62 V | INT2 schematic | met |
| bias_startup | <= 10 us | 5.37 us | ss, -40 C, 1.62 V | schematic | met |
| sndr_peak, sndr_peak_stretch, model_agreement | | not measured | | model not built | pending |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | | not in that run | | | see below |

The project's own rows, same run:

| row | limit | worst | where |
|---|---|---|---|
| bootsw_ron (switch, extracted hiplet_bootsw) | <= 3000 ohm | 2633 ohm | ss, 85 C, 1.62 V |
| bootsw_stress (switch, extracted; largest device terminal pair on g and ct while on, less vdd) | <= 0 mV | -175 mV (1.44 V) | ss, 85 C, 1.62 V |
| clkgen_gap_min / _max (at the supply and temperature ends) | >= 5 / <= 15 ns | 7.01 / 13.37 ns | ff -40 C 1.98 V / ss -40 C 1.62 V |
| clkgen_early_min / _max (same) | >= 2 / <= 5 ns | 2.49 / 4.66 ns | ff -40 C 1.98 V / ss -40 C 1.62 V |
| comp_decide, comp_1mv | <= 100 ns, 1 | 8.22 ns, 1 | ss |
| comp_offset_sigma (8 seeds) | <= 33 mV | 15.9 mV | tt |
| ota1_offset (3 seeds) | within 4.7 mV | 4.06 mV | tt, sample 3 |
| int1_ratio (Cs1/Ci1 against 0.25, 3 seeds) | within 1 % | -0.14 % | tt, sample 3 |
| sleep_u_release (long power-down wake; and 3 seeds) | <= 25 mV | 0.22 mV | tt, sample 1 |
| sleep_first_bits (and 3 seeds) | <= 3 | 2 | every run |
| vsum_min (settle, summing-node minimum) | >= -0.2 V | -0.101 V | ss, -40 C, 1.98 V |
| ota1_noise_thermal (noise, estimate from .noise) | <= 8 uV | 26.4 uV | ff, 85 C, 1.98 V: missed after three recorded attempts (signoff/pending) |
| ota1_noise_flicker (same) | <= 12 uV | 28.3 uV | ss, 85 C, 1.62 V: missed after three recorded attempts (signoff/pending) |
| int1_cm (hiplet_int1.toml, extracted) | <= 30 mV | 2.6 mV | tt |
| bias_ok_not_early | >= 0 V | 0.033 V | ff, 85 C, 1.62 V |

The logic, built after that CI run and run on its own (2026-12-24, `signoff sim
signoff/hiplet.toml logic` on commit a5b5c29, 11 s, and `... flow` on commit a8b85bf, 268 s; no corners;
not yet in a CI run): the sequencer's
self-checking bench around a reference model, RTL and Yosys gate netlist, failures = 0 over
1695 checks and 22 wakes (logic_bench); its reset test, x_outputs = 0 (logic_reset); through the
kit's stock OpenROAD flow, worst slack over ss/ff at -40 and 100 C with a 5% derate 2.418 ns
setup, 0.159 ns hold, 0 routing and antenna violations (logic_setup, logic_hold, logic_routed);
the sinc3 decimator (rtl/hiplet_sinc3.sv, on its own supply vdd_dec), sinc3_failures = 0 on RTL
and gates over 42 words, 290.16 ns setup and 0.163 ns hold slack, 0 violations (project rows
sinc3_bench, sinc3_setup, sinc3_hold, sinc3_routed), library leakage 12.3 uA at ff_100C_1v95
(worst state, a datasheet line). Runs and details: doc/notes/flow-figures.md.

Printed without a row: the wake bench's vcmi_rel_mv (vcmi's distance from its settled value
when int_rst falls, worst of three wakes), 24.2 mV at tt, 16.8 mV at ss, 5.8 mV at ff (below
the settled value, first wake); the switch bench's stress_edge_max_v (the same pairs over the
turn-on and turn-off edges, where the cascode Mgc carries up to v(in) + Vt for under a
nanosecond while it discharges g), 1.70 to 2.14 V, worst at ss, -40 C, 1.98 V (1.81 V at
1.62 V; doc/notes/bootsw-cascode-stress.md).

The mismatch rows (ota1_offset, int1_ratio, cm_at_valid_mismatch, sleep_u_release) gave other
values than the run before this one with the same seeds; ota1_offset's worst went from 2.97 to
4.06 mV (0.64 mV inside its 4.7 mV). Their runs hold the extracted hiplet_int1, whose device
order follows the drawn layout, and the layout of the bootstrapped switch changed. Read from
`signoff sim signoff/hiplet.toml offset --corner tt --schematic --samples 3` (2026-12-23), run
on the schematic with the switch before this change, with that switch plus one unconnected
dummy nfet, and with the new switch: vos_ota1_mv is the same in all three (worst -4.58 mV,
sample 2, 0.12 mV inside the limit), while int1_ratio moves with the dummy device alone (worst
-0.053 to -0.043 %): the kit's mismatch draws follow the netlist's device order. Three seeds
of the input offset thus land between 0.12 and 1.7 mV inside the limit depending on that
order (a watch item, not a row).

Whole-modulator run times in that run (8 at once, one ngspice thread each): dc 313 to 364 s
(ss 364 s, within the plan's 10 min), dcneg 338 s, wake 380 to 415 s.

![Whole-modulator waveforms at tt](doc/waves_tt.png)

The waveform plot: the dc bench at tt of the CI run named above (commit b64e007, hiplet_int1
and hiplet_bootsw extracted, the other blocks schematic), plotted by
`python3 doc/plot_waves.py` from that run's modulator.raw (`make waves`, when it was last run, on
commit 20889e0, ran the simulation and stopped before the plot: `signoff sim` exits non-zero
while the dc bench prints no model_error, the model not being built; not run again since). Read on the plot: en at 1 us, bias_ok at 4.9 us,
clk_en at 7.3 us, int_rst falling at 13.1 us, valid at 17.1 us; u1 within -0.3 to +0.6 V and
u2 within -0.2 to +0.2 V differential; both output common modes on vcmo (0.75 V) by about
15 us, vcmi at about 0.28 V; in the four-cycle zoom p1 and p2 do not overlap.

The drawn first integrator: doc/layout.md (a PNG made from the GDS by `make layout-png`).
The crossings of the ranges (slow and cold at high supply, fast and hot at low supply,
passives against the transistors), run outside CI by `make crossings` on 2026-12-23, again
after the bootstrapped switch's change, on the sources of commit f7be8e7 (run before that
commit was made; the files it reads were already as committed) (it sits in the switch, settle and
gain benches): every row of the six benches, bootsw_stress with them, met at the four
crossings (doc/results/crossings.md).

## Set-up and use

This project needs `signoff`, the sign-off command installed on this kind of machine (with
ngspice 45, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

On a fresh machine, from a clone:

    make main      # the whole modulator at typical on transistors, printing its figures
    make test      # the project's own tests

Other targets: `make signoff` (`signoff run` on each configuration in `signoff/`),
`make logic` (the logic bench: sequencer bench, reset test and decimator bench),
`make flow` (the sequencer and the decimator through the kit's OpenROAD flow, about 5 minutes),
`make layout` (the drawn first integrator and its bootstrapped switch, GDS under build/),
`make layout-png` (doc/layout_int1.png from that GDS), `make crossings` (doc/results/crossings.md),
`make switch` (switch bench at tt, ss and ff, recorded in `doc/results/switch.md`),
`make waves` (the whole-modulator waveform plot, `doc/waves_tt.png`). CI is `.ci/run`.

## Repository

| folder | what |
|---|---|
| blocks/ | one subcircuit a file; `hiplet_top.spice` wires the macro |
| benches/ | plain ngspice decks (the locked benches and the project's own), their measurement includes and post scripts; `logic.sh` and `logic/` (the logic's Icarus benches), `sinc3_ref.py` (the decimator's reference words) |
| rtl/ | the wake-up sequencer and the sinc3 decimator (SystemVerilog) |
| flow/ | the synthesis scripts of `make rtl`, the OpenROAD flow script with each design's configuration and constraints (seq/, sinc3/), the switch-bench corner script, the crossings configuration and script |
| signoff/ | `hiplet.toml` (cells, benches, the project's rows, faults), `hiplet_int1.toml` (the drawn cells: DRC, LVS, extraction, a row each), the locked limits, `pending` |
| tests/ | pytest tests of the measurement code; `cases/` holds inputs written here, `faults/` the planted-fault patches |
| doc/ | `design_review.rst` (review findings and their tests), `layout.md`, `notes/` (design failures, cause and fix), `results/`, plots |
| layout/ | `hiplet_int1.py`: the klayout.db script that draws hiplet_int1 and hiplet_bootsw |
| model/ | the Python model (`hiplet_model.py`), its SNDR measurement (`sndr.py`), the block characterisations that give its parameters (`characterise.py`), the model bench (`bench.py`, command bench `model`) and the dc bench's post script (`dc_post.py`, model_error) |
