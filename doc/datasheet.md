# Hiplet: second-order delta-sigma modulator macro, SKY130 — datasheet

Hiplet digitises a differential voice-band input (20 Hz to 4 kHz) at fs = 1.024 MHz
(OSR 128) to a 1-bit stream, for a SKY130 microcontroller that duty-cycles it. While `en` is
low it draws leakage only and holds `bs` and `valid` low; after `en` rises, `valid` flags the
first good bit after a counted wake-up. A sinc3 decimator to 8 kHz PCM, on its own supply,
comes with it as synthesisable logic.

State of this datasheet: every figure names the run that made it; figures that are not met,
and parts that are not built, are said so in place and listed in `signoff/pending`.

@@STATE@@

## Block diagram

```
 vinp/vinn --1k--> [INT1 a1=0.25] --u1--> [INT2 a2=0.25, b2=0.125] --u2--> [COMP] --y--> bs
                      ^  Cs1 0.6p/Ci1 2.4p     ^  Cs2 .125p/Ci2 .5p        |   (y AND valid)
                      +------ DAC (vrefp/vrefn, selects timed by P2) <------+
 clk --> [CLKGEN: clk AND en, clk_en gate, non-overlap P1/P2, early P1e/P2e] --> switches
 en  --> [BIAS: beta-multiplier, start-up, power-down, vcmi, vcmo, vcmfb_ref, bias_ok]
 en, bias_ok, clk_seq --> [SEQ (SystemVerilog)] --> clk_en, int_rst, valid
 bs, valid, clk (vdd_dec) --> [SINC3 / 128] --> pcm, pcm_valid            (outside the macro)
```

Loop, x and y in units of full scale (FS = vrefp - vrefn = 0.9 V differential):

    u1[n+1] = u1[n] + a1 (x[n] - y[n])        a1 = Cs1/Ci1 = 0.25
    u2[n+1] = u2[n] + a2 u1[n] - b2 y[n]      a2 = 0.25, b2 = 0.125
    y[n]    = sign(u2[n])

## Pins

| pin | direction | level | what |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the macro's supply |
| vss | supply | 0 V | ground (one substrate tap net) |
| vinp, vinn | analog in | 0.9 V +- 50 mV common mode, +-0.45 V per side at full scale | differential input, driven through 1 kohm per side |
| vrefp, vrefn | analog in | 1.35 V, 0.45 V | references (FS = 0.9 V differential); the benches drive them through 50 ohm |
| clk | digital in | 0 / vdd, 1.024 MHz, 2 ns edges | sampling clock; P1 = clk high (sampling), P2 = clk low (integration) |
| en | digital in | 0 / vdd, asynchronous | enable; low = power-down |
| bs | digital out | 0 / vdd, drives 50 fF | bitstream, y AND valid; changes a few ns after clk rises, stable through clk low |
| valid | digital out | 0 / vdd | high from the first good bit after a wake-up |

The decimator (rtl/hiplet_sinc3.sv, not part of the macro's power-down figure):

@@SINC3PINS@@

## Electrical characteristics

Conditions: vdd 1.62 to 1.98 V, -40 to 85 C, process corners tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high resistors and capacitors) and ff (1.98 V, 85 C, low); a row with "ends" also runs
each corner at 1.62 and 1.98 V and at -40 and 85 C. Source: "model" is the Python model with
parameters from block simulations at the same corner and sample; "extracted" is the drawn first
integrator's extracted netlist (capacitance only) in a bench whose other blocks are
schematic; "schematic" is the hand-written netlist with junction areas and estimated wire
loads. No trim.

@@TABLE@@

## Curves

@@CURVES@@

## How to drive it

- Input: a differential source with 0.9 V +- 50 mV common mode through 1 kohm per side (the
  benches' source impedance). OTA1's input common mode settles at vcmi + (reference common
  mode - input common mode), so the input common mode range is what the first integrator's
  settling was run at: 0.85, 0.90 and 0.95 V. Full scale is 0.9 V differential peak; the
  modulator is stable up to about -1 dBFS (the model's SNDR curve ends there).
- References: vrefp 1.35 V and vrefn 0.45 V from low-impedance sources (the benches use
  50 ohm); they carry the DAC and sampling charge of both integrators each cycle.
- Clock: 1.024 MHz, 2 ns edges, 50 % duty; P2 (clk low) must leave at least 460 ns for the
  first integrator's settling.
- Outputs: `bs` and `valid` drive up to 50 fF (a kit inverter in the benches). Take `bs` on
  clk's falling edge (it changes a few ns after clk rises).

## Power-down and wake-up

- en low, at once: the bias turns off (bias_ok falls), the clock generator's first gate (clk
  AND en) stops every internal clock, the sequencer is held in reset (clk_en low, int_rst high,
  valid low), both integrators are shorted and bs is held low. Only leakage flows; the
  sequencer's library leakage is added to the transistors' current in the power-down figure.
- en high: the bias starts (bias_ok rises within the bias_startup row's time); the
  sequencer's reset, en AND bias_ok, is released through a two-flop synchroniser; clk_en runs
  the phases with the integrators in reset for 6 cycles (their common-mode feedback
  refreshing), int_rst falls, and valid rises 4 cycles later.
- The decimator sits on its own supply vdd_dec, which the SoC switches; its leakage is not in
  the macro's power-down figure:

@@SINC3LEAK@@

## Pending

@@PENDING@@
