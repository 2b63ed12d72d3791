# int: OTA1's in-band noise is two to three times the plan's budget

**Seen.** The noise bench (estimate from .noise in both phases with the sampled-noise
expression, benches/noise.sp) on the extracted hiplet_int1, `signoff sim signoff/hiplet.toml
noise` over its twelve points, 2026-12-23: thermal 23.2 to 26.4 uV (worst ff/85 C/1.98 V)
against the plan's 8 uV, flicker 22.8 to 28.3 uV (worst ss/85 C/1.62 V) against 12 uV. The
extracted summing node carries more parasitic capacitance than the schematic (Cp/Cs 0.34
against 0.15 at tt/85 C).

**Cause.** The NMOS folding sinks (W = 2, L = 2 units near weak inversion, the unit that the
vcmfb_ref replica in hiplet_bias fixes) have about twice the input pair's gm: about 65 % of
the thermal and 85 % of the flicker variance (per-device split of the schematic run at
tt/85 C/1.62 V: sinks 16.4 uV thermal and 17.8 uV flicker per side, pair 9.0 and 9.3, NMOS
cascodes 8.9 thermal, top sources 7.4 and 4.0 per side). The pair alone gives about 9 uV
thermal on the schematic at 85 C, over the 8 uV budget by itself: the sampled thermal noise
of the stage goes as kT NF / (beta C_eff) and does not fall with more current, so the thermal
budget needs a larger load capacitance with the current to settle it, which the 50 uA row
does not leave (48.4 uA worst).

**Attempts** (three, recorded):

1. Previous step: kick capacitors on the summing nodes replaced by bottom-plate resistors
   (Cp/Cs 0.57 to about 0.16), tail and top sources enlarged: 21.0 uV thermal, 27.4 uV
   flicker on the schematic (tt, 85 C).
2. This step, schematic, tt/85 C/1.62 V: sink units W = 1 L = 4, W = 2 L = 6 and W = 1 L = 8
   (replica alike): 24.5 / 18.0, 26.1 / 14.6 and 21.9 / 13.4 uV (thermal / flicker); the
   longer units need more drain voltage than the 0.23 V folding node gives (W = 1 L = 8 in
   triode, output common mode 19 mV off).
3. This step, drawn and extracted: sinks W = 1 L = 8 with the cascode gates raised 0.1 V
   (a 105 kohm resistor between the ib pin and the ib diode, folding nodes at 0.33 V), PMOS
   units W = 1 L = 4, input pair W = 60, PMOS cascode bias diode L = 12, CMFB control
   switches made CMOS: thermal 13.7 to 19.5 uV, flicker 9.5 to 12.0 uV (extracted, all
   twelve points), settle_int1 390 ns and ota_gain 66.0 dB, but the common mode at valid
   went to 213 mV at ss (limit 30 mV) and the active current to 49.5 uA at tt
   (doc/notes/int-low-noise-resize.md). Not kept: the design stays as in attempt 1.

**State.** Both rows stay printed as missed in signoff/pending with the figures above. The
next lever is the CMFB: a low-noise sink has several times the gate area, so Cc and Cr must
grow with it (and the settling current with Cc, which loads the outputs in P2).
