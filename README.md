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

Every figure below comes from one run: `signoff run signoff/hiplet.toml -j 8`, 2026-12-23, on
the schematic netlists (hand-written SPICE with junction areas and estimated wire loads; no
layout is drawn yet), the sequencer co-simulated in Icarus. "Worst" is the poorest value over
the corners the row names; the locked corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C) and
ff (1.98 V, 85 C), and rows with supply and temperature ends add 1.62/1.98 V x -40/85 C at
each. CI (`.ci/run`) repeats that run on a fresh clone.

| row | limit | worst | where | netlist | state |
|---|---|---|---|---|---|
| ones_density (dc, +0.5 FS, 192 cycles after valid) | 0.72 to 0.78 | 0.745 (143 of 192) | tt, ss, ff (equal) | schematic | met |
| ones_negative_tt (dcneg, -0.5 FS) | 0.22 to 0.28 | 0.245 (47 of 192) | tt | schematic | met |
| i_active (dc) | <= 50 uA | 37.6 uA | tt | schematic | met |
| i_powerdown (pd: transistors + sequencer library leakage) | <= 1 uA | 0.281 uA | ff, 85 C, 1.98 V | schematic + 100 C Liberty | met |
| i_powerdown_stretch | <= 0.2 uA | 0.281 uA | ff, 85 C, 1.98 V | schematic + 100 C Liberty | missed (stretch) |
| t_valid (wake: first wake, re-wake, supply ramp) | <= 25 us | 17.1 us | ss | schematic | met |
| cm_at_valid (wake) | <= 30 mV | 11.5 mV | tt | schematic | met |
| cm_at_valid_mismatch (wake, 3 seeds) | <= 30 mV | 12.6 mV | tt, sample 3 | schematic | met |
| held_low (wake) | 0 cycles | 0 | tt, ss, ff | schematic | met |
| settle_int1 (settle, x = -FS, y = +1, input CM 0.85/0.90/0.95 V) | <= 450 ns | 415 ns | ss, 85 C, 1.62 V | schematic (the row asks for extracted: layout not drawn) | met on the schematic |
| ota_gain (gain) | >= 60 dB | 70.3 dB | ff, 85 C, 1.62 V | schematic (the row asks for extracted) | met on the schematic |
| pm_dm1 / pm_cm1 (stab, both phases) | >= 60 / 45 deg | 87.3 / 72.8 deg | ff, -40 C | schematic | met |
| pm_dm2 / pm_cm2 (stab, both phases) | >= 60 / 45 deg | 85.0 / 69.9 deg | ff, -40 C / ss, -40 C, 1.62 V | schematic | met |
| bias_startup (startup: en step and supply ramp) | <= 10 us | 5.14 us | ss, -40 C, 1.62 V | schematic | met |
| sndr_peak, sndr_peak_stretch (model) | >= 78 / 84 dB | not measured | | model not built | pending |
| model_agreement (dc) | <= 0.02 | not measured | | model not built | pending |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | see limits | not measured | | not built | pending |

The project's own rows (block budgets and review cases), same run:

| row | limit | worst | where |
|---|---|---|---|
| bootsw_ron (switch) | <= 3000 ohm | 2129 ohm | ss, 85 C, 1.62 V |
| bias_ok_not_early (startup, 1 ms ramp to 1.62 V) | >= 0 V | 0.033 V | ff, 85 C, 1.62 V |
| comp_decide / comp_1mv (comp) | <= 100 ns / 1 | 13.1 ns / 1 | ss |
| clkgen_gap_min / clkgen_gap_max (clkgen) | >= 5 / <= 15 ns | 7.68 / 12.09 ns | ff / ss |
| clkgen_early_min / clkgen_early_max (clkgen) | >= 2 / <= 5 ns | 2.71 / 4.04 ns | ff / ss |
| clkgen_runt (clkgen) | 0 | 0 | tt, ss, ff |

Block currents at tt printed by the same run's benches (not rows): bias 6.1 to 8.9 uA over
the startup bench's four supply and temperature ends (`i_bias_ua`; the plan's budget is 3 uA:
three 1 uA outputs and the two reference buffers, 1 and 2 uA), clock generator 4.02 uA with its 200 fF
bench loads (`i_clkgen_ua`, budget 3 uA), comparator 0.53 uA (`i_comp_ua`, budget 1 uA).
Above budget but within the 50 uA row: the integrators (about 21 and 6.6 uA in an ad-hoc
transient of the integrator designer at tt, against 18 and 6 uA: a PMOS pair here gives at
most about 17 uS per uA, so gm >= 75 uS needs more than 8 uA of tail).

Whole-modulator run times (one ngspice thread each; the plan allows 10 min for 220 us at ss):
in that run, 8 runs at once on 8 cores, dc 513 to 537 s for 220 us (ss: 513 s), dcneg 510 s,
wake 202 to 230 s for 125 us; alone with one other run, dc at ss 520 s (netlist before the vcmi
buffer's tail was doubled). CI on a fresh clone
(`.ci/run`, empty HOME, 2026-12-23) gave every figure of the table above again (values.csv
identical), SIGNOFF OPEN, 895 and 899 s in all in two of its runs; their dc runs took 669
to 716 s (ss: 705 and 669 s), over the 10 min, on the same 8-way load: the bound held with
two runs on the machine and in two of four 8-way runs, not in those two CI runs
(signoff/pending: sim_time_ss).

![Whole-modulator waveforms at tt](doc/waves_tt.png)

The plot (`make waves`'s script, `doc/plot_waves.py`, on the dc bench's tt run of the same
`signoff run`) shows the wake-up (en at 1 us, bias_ok at 4.8 us, clk_en at 7.3 us, int_rst
falling at 13.2 us, valid at 17.1 us), both integrators' outputs, their common modes with
vcmo and vcmi, and four cycles of phases, comparator, bs and outputs. Read from it: the
outputs float up to vdd while the OTAs are off and are pulled to vcmo by the CMFB within
the reset; vcmi dips to 0.10 V at 10.3 us while that happens (the summing nodes, tied to
vcmi in reset, are pulled down through Ci; doc/notes/bias-vcmi-wake-recovery.md) and is at
0.257 V, 20 mV low, when int_rst falls; u1 spans -0.35 to +0.56 V differential while
converting, each P2 starting with the wrong-way kick that the settle bench measures
(kick_mv, 438 to 481 mV there).

## Set-up and use

This project needs `signoff`, the sign-off command installed on this kind of machine (with
ngspice 45, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

On a fresh machine, from a clone:

    make main      # the whole modulator at typical on transistors, printing its figures
    make test      # the project's own tests

Other targets: `make signoff` (`signoff run` on each configuration in `signoff/`),
`make switch` (switch bench at tt, ss and ff, recorded in `doc/results/switch.md`),
`make waves` (the whole-modulator waveform plot, `doc/waves_tt.png`). CI is `.ci/run`.

## Repository

| folder | what |
|---|---|
| blocks/ | one subcircuit a file; `hiplet_top.spice` wires the macro |
| benches/ | plain ngspice decks, one a locked bench, and the pd bench's leakage step |
| rtl/ | the wake-up sequencer (SystemVerilog) |
| flow/ | the sequencer's synthesis script, the switch-bench corner script |
| signoff/ | `hiplet.toml` (cells, benches, the project's rows), the locked limits, `pending` |
| tests/ | pytest tests; `cases/` holds inputs written here |
| doc/ | `review.md` (review findings and their tests), `notes/` (design failures, cause and fix), `results/`, plots |
| model/, layout/ | the Python model and the first integrator's layout script: not built yet (see `signoff/pending`) |
