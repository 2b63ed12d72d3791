# Hiplet review table

Each finding of the plan's design review (R1 to R9) and of its second review (C1 to C3), with
the test or run of this project that covers it, and how far that run goes today. Figures are
from `signoff run signoff/hiplet.toml -j 8` on the schematic, 2026-12-23 (see the README). "Runs in CI"
means the bench is a row of `signoff run signoff/hiplet.toml` at the corners the row names;
whether it is met there is in signoff/pending and the README's results table.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| R1 | INT1 settling budget ignored the P2 kick and the slew charge | settle bench (row settle_int1), largest step x = -FS, y = +1, with the wrong-way kick (kick_mv) and the summing-node minimum (vsum_min_v) read from its waveform | runs in CI on the schematic at ss and ff, both supply and both temperature ends: worst 415 ns at ss/85 C/1.62 V, kick up to 481 mV; the row asks for the extracted layout, which is not drawn yet (signoff/pending: hiplet_int1_layout) |
| R2 | Reset pinned the outputs on VCMO with the CM loop open; OTA inputs floated | reset in hiplet_int1/int2 is a differential short plus inputs to vcmi, CMFB running from clk_en; wake bench (rows cm_at_valid, cm_at_valid_mismatch) | runs in CI at every corner and with 3 mismatch seeds at tt: worst 11.5 mV and 12.6 mV against 30 mV |
| R3 | Power-down: decimator and clocked logic broke the budget | pd bench (row i_powerdown): transient vdd current with the clock running plus the sequencer's library leakage (benches/pd_leakage.py, tested in tests/test_pd_leakage.py); clk AND en is the clock generator's first gate | runs in CI at 85 C, both supply ends, every process: worst 0.281 uA (0.278 uA of it the sequencer's worst-state Liberty leakage); the decimator's leakage line waits for the decimator and the datasheet (signoff/pending) |
| R4 | No power-on reset and no bias-good signal | wake bench's supply-ramp wake (rows t_valid, cm_at_valid), startup bench (row bias_startup) with its en step and supply ramp | runs in CI: t_valid worst 17.1 us, bias_startup worst 5.14 us |
| R5 | INT2's DAC capacitor pumped common-mode charge | hiplet_int2's split, pre-set Cd2 halves; gain and stab benches in both phases; INT2's output common mode (u2cm_v) printed by the dc bench | runs in CI; u2cm_v 0.714 to 0.764 V over the dc runs, within 7 mV of u1cm_v; INT2's input common mode is not printed yet |
| R6 | INT2's holding-phase loop was not checked | stab bench, integrating and holding phase (rows pm_dm2, pm_cm2 take the worse) | runs in CI: worst 85.0 and 69.9 deg |
| R7 | Quantisation noise budgeted too low | model bench (rows sndr_peak, sndr_peak_stretch) | none yet: the Python model is not built (signoff/pending) |
| R8 | VCMI's two bounds contradicted each other | settle bench's summing-node minimum (vsum_min_v) at ff/85 C, and every row at ss | runs in CI; vsum_min_v at ff/85 C is -0.156 V (rule: above -0.2 V), worst anywhere -0.199 V at ss/-40 C/1.98 V; printed, not a row |
| R9 | Switches at the outputs dead at slow-cold; INT1 swings more | switch bench (project row bootsw_ron in CI; `make switch` records tt/ss/ff in docs/results/switch.md) and every whole-modulator row at ss | runs in CI: bootstrapped Ron worst 2129 ohm (ss/85 C/1.62 V), 1464 ohm at ss/-40 C/1.62 V |
| C1 | On a slow supply ramp, valid could rise before the OTAs have headroom | bias_ok also needs a replica of OTA1's input stage at vcmi with its full tail current (hiplet_bias); startup bench's 1 ms ramp to 1.62 V prints bias_ok_early_v (project row bias_ok_not_early) | held for the plan; runs in CI at the startup bench's twelve points: bias_ok rises 33 mV or more of supply after the replica tail reaches 90% |
| C2 | The bias start-up figure passed when the bias never started | startup bench takes the final value from a separately solved, started operating point and prints no t_bias_us unless the run ends within 5% of it with bias_ok high | held for the plan; runs in CI (row bias_startup). A bias that never starts was seen to print no t_bias_us in one failed start-up variant during design; no planted fault shows it yet (signoff/pending: faults) |
| C3 | The input common-mode range was never simulated at its ends | settle bench steps at input common modes of 0.85, 0.90 and 0.95 V and prints the worst | held for the plan; runs in CI (row settle_int1): the three common modes differ by about 2 ns; feeding the result to the model waits for the model (signoff/pending: model) |
