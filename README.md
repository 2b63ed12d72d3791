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

RESULTS_TABLE

## Set-up and use

This project needs `signoff`, the sign-off command installed on this kind of machine (with
ngspice 45, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

On a fresh machine, from a clone:

    make main      # the whole modulator at typical on transistors, printing its figures
    make test      # the project's own tests

Other targets: `make signoff` (`signoff run` on each configuration in `signoff/`),
`make switch` (switch bench at tt, ss and ff, recorded in `docs/results/switch.md`),
`make waves` (the whole-modulator waveform plot, `docs/waves_tt.png`). CI is `.ci/run`.

## Repository

| folder | what |
|---|---|
| blocks/ | one subcircuit a file; `hiplet_top.spice` wires the macro |
| benches/ | plain ngspice decks, one a locked bench, and the pd bench's leakage step |
| rtl/ | the wake-up sequencer (SystemVerilog) |
| flow/ | the sequencer's synthesis script, the switch-bench corner script |
| signoff/ | `hiplet.toml` (cells, benches, the project's rows), the locked limits, `pending` |
| tests/ | pytest tests; `cases/` holds inputs written here |
| docs/ | `review.md` (review findings and their tests), `notes/` (design failures, cause and fix), `results/`, plots |
| model/, layout/ | the Python model and the first integrator's layout script: not built yet (see `signoff/pending`) |
