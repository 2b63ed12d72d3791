# noise post step: the OTA's own resistors were left out of OTA1's noise

**Seen.** benches/noise_post.py counted as OTA1's noise only MOS transistors of L >= 0.5 um and
left every resistor out (meant for INT1's kick resistors). An OTA1 with source-degenerated sinks
and a resistor lifting the cascode gates (res_high_po, the same w 0.35 / l 19 um as the kick
resistors) would have had its resistors' thermal noise dropped from ota1_thermal_est_uv and from
the model's OTA1 thermal term.

**Cause.** A split by kind; the resistors cannot be split by size (all drawn alike) or by name
(the extracted cell renumbers its devices).

**Fix.** A resistor counts as OTA1's unless one of its two terminals is a MIM capacitor's plate
in its own cell: the kick resistors join Cs1's bottom plates to the reference switches; the
degeneration (to vss) and the cascode-gate lift (from the ib pin) touch no capacitor. Tests
(tests/test_noise_post.py): degeneration and lift resistors count under their schematic names and
renumbered, the kick resistor does not, and moved off the capacitor's plate it would. On the
extracted INT1 of this worktree (the model run at ss 85 C 1.62 V of 2026-12-24) the two
resistors are the kick resistors and the figures are unchanged (18.53 and 28.27 uV); on the
redesigned OTA1's schematic (read, not simulated here) the split gives the two kick resistors
out and the four degeneration and seven lift resistors in.
