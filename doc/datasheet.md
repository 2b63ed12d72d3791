# Hiplet: second-order delta-sigma modulator macro, SKY130 — datasheet

Hiplet digitises a differential voice-band input (20 Hz to 4 kHz) at fs = 1.024 MHz
(OSR 128) to a 1-bit stream, for a SKY130 microcontroller that duty-cycles it. While `en` is
low it draws leakage only and holds `bs` and `valid` low; after `en` rises, `valid` flags the
first good bit after a counted wake-up. A sinc3 decimator to 8 kHz PCM, on its own supply,
comes with it as synthesisable logic.

State of this datasheet: every figure names the run that made it; figures that are not met,
and parts that are not built, are said so in place and listed in `signoff/pending`.

Every figure below, unless it names another run, comes from `.ci/run` on a fresh clone of commit 3e1ef2d, 2026-12-26
(`signoff run` on `signoff/hiplet.toml` and `signoff/hiplet_int1.toml`; the README's results
table gives the same run in full). Met: every limit of the specification but the two stretch
goals. Not met: the stretch goals (84 dB SNDR, 200 nA power-down), two budgets of the plan for
OTA1's noise (project rows, missed after four recorded attempts), two margin rows of the
project (2 dB over the SNDR limit, 5 % under the current limit) and the project's bound on
OTA1's offset at one of its three samples; open design-review findings are listed at the end. The peak SNDR is measured from 20 Hz with OTA1's thermal noise referred
by charge balance (design review R21, R22); earlier datasheets measured from 78 Hz.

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

| pin | direction | what |
|---|---|---|
| clk | in | the macro's 1.024 MHz clock; every register of the decimator is clocked on its falling edge (bs is stable in clk low) |
| bs | in | the macro's bitstream |
| valid | in | the macro's valid flag; low is the decimator's asynchronous reset |
| pcm[15:0] | out | 8 kHz PCM, two's complement; full scale (all ones or all zeros in) is +32767 / -32768, saturated, never wrapped |
| pcm_valid | out | one clk period high every 128 periods (8 kHz) once a word covers a whole sinc3 window (the third word after valid rises) |
| vdd_dec, vss | supply | the decimator's own supply net (the flow names its rows' power net vdd_dec), switched by the SoC |

The arithmetic: sinc3, decimation 128, three integrators and three combs of 23 bits
(modular), pcm = saturate((y + 2^5) >> 6), y in [-2^21, +2^21].

## Electrical characteristics

Conditions: vdd 1.62 to 1.98 V, -40 to 85 C, process corners tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high resistors and capacitors) and ff (1.98 V, 85 C, low); a row with "ends" also runs
each corner at 1.62 and 1.98 V and at -40 and 85 C. Source: "model" is the Python model with
parameters from block simulations at the same corner and sample; "extracted" is the drawn first
integrator's extracted netlist (capacitance only) in a bench whose other blocks are
schematic; "schematic" is the hand-written netlist with junction areas and estimated wire
loads. No trim.

| parameter | condition | limit | worst | at | source |
|---|---|---|---|---|---|
| Peak SNDR, 20 Hz to 4 kHz | 1 kHz sine, ss and ff at both supply and temperature ends, 3 mismatch samples | >= 78 dB | 78.86 dB at -3.5 dBFS | ff, 85 C, 1.98 V, sample 2 | model |
| Peak SNDR (stretch) | the same | >= 84 dB | 78.86 dB | the same | model: missed |
| Ones density, DC +0.5 FS | 192 cycles after valid, every corner | 0.72 to 0.78 | 0.755 | tt and ff (ss 0.750) | transistors (INT1 extracted) |
| Ones density, DC -0.5 FS | typical | 0.22 to 0.28 | 0.255 | tt | transistors (INT1 extracted) |
| Model against transistors | ones density on the DC run, every corner | <= 0.02 | 0.0052 | tt, ff | model and transistors |
| First integrator settling to 0.05 % | full-scale step, input CM 0.85 to 0.95 V, ss and ff at the ends | <= 450 ns | 365 ns | ss, -40 C, 1.62 V | extracted |
| OTA DC gain with its integrator load | every corner and end | >= 60 dB | 70.1 dB | ff, -40 C, 1.62 V | extracted |
| Active supply current | typical, converting | <= 50 uA | 48.47 uA (87.2 uW at 1.8 V) | tt | transistors: INT1 and every bootstrapped switch and phase extracted, the sequencer's gates counted (47.55 uA with the copies outside INT1 schematic and the sequencer co-simulated) |
| Power-down current | 85 C, clock running, every process, both supplies; with the sequencer's library leakage | <= 1 uA | 0.281 uA | ff, 85 C, 1.98 V | transistors + 100 C Liberty |
| Power-down current (stretch) | the same | <= 0.2 uA | 0.281 uA | the same | missed |
| Wake-up: valid after en | first wake, re-wake after 2 us off, supply ramp with en high; every corner | <= 25 us | 17.08 us | ss | transistors (INT1 extracted) |
| Integrators' common mode at valid | the same wakes, converting +0.5 FS DC; with 3 mismatch samples at tt; and at ss | within 30 mV | 16.66 mV; 13.43 mV; 9.15 mV | ff; tt sample 3; ss sample 3 | transistors (INT1 extracted) |
| bs or valid high while en low | every corner | 0 cycles | 0 | all | transistors |
| Phase margin, INT1 differential / CM loop | both phases, every corner and end | >= 60 / 45 deg | 85.2 / 68.5 deg | ff -40 C 1.98 V / ss -40 C 1.98 V | extracted |
| Phase margin, INT2 differential / CM loop | the same | >= 60 / 45 deg | 86.3 / 73.7 deg | ff -40 C 1.98 V / ss -40 C 1.98 V | schematic |
| Bias start-up to within 5 % | after en, and after a supply ramp with en high | <= 10 us | 5.37 us | ss, -40 C, 1.62 V | schematic |
| Sequencer: self-checking bench, reset test | RTL and Yosys gate netlist | 0 failures, 0 unknown outputs | 0, 0 | | Icarus |
| Sequencer routed: setup / hold slack | ss and ff Liberty at -40 and 100 C, 5 % derate | >= 0 ns | 2.418 / 0.159 ns | ss_n40C / ff_n40C | OpenROAD (stock flow, sky130hd) |
| Sequencer routed: routing and antenna violations | | 0 | 0 | | OpenROAD |

Figures of the project's own rows (the same run): bootstrapped switch Ron over 0.3 to 1.4 V at
most 2633 ohm (limit 3 kohm; ss, 85 C, 1.62 V; extracted); the CMFB's control-side switch on its
bootstrapped phase at most 4.48 kohm at a 0.80 V source (limit 20 kohm; ss, 85 C, 1.62 V;
extracted), its gate within vdd of its channel while on; non-overlap gap 7.01 to 13.37 ns
(5 to 15 ns) and early phases 2.49 to 4.66 ns ahead (2 to 5 ns); comparator: 1 mV decided in
8.2 ns at ss, offset sigma 15.9 mV over 8 seeds; OTA1 input offset 6.01 mV at one of 3 seeds
against the project's 4.7 mV (not met: 2.46 mV sigma over 24 seeds, 2 of them outside; the
offset moves the ones density by vos / (2 FS)) and Cs1/Ci1 within 0.28 % of 0.25 over 3 seeds;
after a long power-down, u1 and u2 within 0.14 mV of zero at the release, the common mode at
valid within 12.88 mV of vcmo (3 seeds at tt; 13.25 mV over tt, ss and ff) and no node of the
integrators below -0.025 V on the way (the common-mode preset, blocks/hiplet_cmpre.spice);
the summing nodes stay above -0.098 V in the full-scale step (limit -0.2 V); the model's
integrator equations stay within 0.483 mV of the transistors' u1 and u2 over one cycle (the dc
run, 192 cycles; limit 1.5 mV). OTA1's in-band
input noise (an estimate from .noise: ngspice has no periodic noise analysis; thermal noise
referred from the P2 sample by charge balance) is 19.80 uV thermal (ff, 85 C, 1.98 V) and 28.27
uV flicker (ss, 85 C, 1.62 V) against the plan's 8 and 12 uV: missed after four recorded
attempts; with kT/C it is what sets the SNDR margin: 78.86 dB against the 80 dB margin row.
The active current at tt, 48.47 uA with every bootstrapped cell as drawn and the sequencer's
gates counted (active bench; 47.55 uA on the dc bench), is over the 47.5 uA margin row.

## Curves

![SNDR against amplitude](sndr_vs_amplitude.png)

*SNDR in 20 Hz to 4 kHz against the input amplitude (1 kHz sine), model at the worst point of
the row sndr_peak: ff, 85 C, 1.98 V, mismatch sample 2 (the CI run above; a coarse sweep of
one noise draw a point, then a grid of -6 to -1 dBFS in 0.5 dB steps, each point six draws
averaged). Peak 78.8 dB at -3.5 dBFS; 78.8 dB at -3 dBFS, 77.0 dB at -2 dBFS and 71.6 dB at
-1 dBFS, where the integrators reach their output range.*

![Output spectrum at the peak](spectrum_peak.png)

*The model's output spectrum at the peak (-3.5 dBFS), the same run: 262,144 samples (the
band from 23.4 Hz), Blackman-Harris window. In band: the tone, OTA1's flicker noise rising below about 100 Hz and a white
floor of kT/C and OTA1's thermal noise; above the band, second-order shaped quantisation noise.*

![Wake-up and conversion at typical](waves_tt.png)

*The dc bench at tt (+0.5 FS DC input), the same CI run, hiplet_int1 extracted and the other
blocks schematic, plotted by `python3 doc/plot_waves.py` from its modulator.raw. en rises at
1 us, bias_ok at 4.8 us, the phases start (clk_en) at 7.3 us, int_rst falls at 13.2 us and
valid rises at 17.1 us; the integrators' output common modes, near vdd after the power-down,
are brought down by the common-mode preset and sit on vcmo (0.75 V) from about 10 us; in the
four-cycle zoom p1 and p2 do not overlap.*

![The drawn first integrator](layout_int1.png)

*The first integrator as drawn by layout/hiplet_int1.py (about 204 x 293 um; DRC clean in
KLayout's and Magic's rules, LVS match, in the same CI run, and no licon.15 in the kit's
KLayout deck with its front-end rules on, tests/test_layout_rules.py in that run's `make test`;
doc/layout.md describes it).*

## How to drive it

- Input: a differential source with 0.9 V +- 50 mV common mode through 1 kohm per side (the
  benches' source impedance). OTA1's input common mode settles at vcmi + (reference common
  mode - input common mode), so the input common mode range is what the first integrator's
  settling was run at: 0.85, 0.90 and 0.95 V. Full scale is 0.9 V differential peak; the
  model's SNDR peaks near -3.5 dBFS and falls to 71.7 dB at -1 dBFS at the worst point (the
  integrators reach their output range); larger inputs were not run.
- References: vrefp 1.35 V and vrefn 0.45 V from low-impedance sources (the benches use
  50 ohm); they carry the DAC and sampling charge of both integrators each cycle.
- Clock: 1.024 MHz, 2 ns edges, 50 % duty; P2 (clk low) must leave at least 460 ns for the
  first integrator's settling.
- Outputs: `bs` and `valid` drive up to 50 fF (a kit inverter in the benches). Take `bs` on
  clk's falling edge (it changes a few ns after clk rises). In one noise-free simulation the
  comparator, its input within microvolts of zero, decided only at the end of P1, a few ns after
  clk fell, so that bs changed after that edge (doc/notes/comp-late-decision-dc-ss.md; not
  repaired yet).

## Power-down and wake-up

- en low, at once: the bias turns off (bias_ok falls), the clock generator's first gate (clk
  AND en) stops every internal clock, the sequencer is held in reset (clk_en low, int_rst high,
  valid low), both integrators are shorted and bs is held low. Only leakage flows; the
  sequencer's library leakage is added to the transistors' current in the power-down figure.
- en high: the bias starts (bias_ok rises within the bias_startup row's time); the
  integrators' outputs are held on their common-mode feedback's control nodes through a
  current limited to a copy of the bias current (the common-mode preset) until the phases
  start, so that a long sleep, which leaves them at vdd, does not delay the common mode; the
  sequencer's reset, en AND bias_ok, is released through a two-flop synchroniser; clk_en runs
  the phases with the integrators in reset for 6 cycles (their common-mode feedback
  refreshing), int_rst falls, and valid rises 4 cycles later.
- The decimator sits on its own supply vdd_dec, which the SoC switches; its leakage is not in
  the macro's power-down figure:

  Decimator library leakage on vdd_dec: 12.3 uA at ff_100C_1v95, the worst state of each of its 1,420 cells from the Liberty (an upper bound; the flip-flops give 3.7 uA of it), the flow bench's sinc3_leakage_na in the same CI run. Switch vdd_dec off between bursts. The decimator routed: setup slack 290.16 ns, hold slack 0.163 ns, no routing or antenna violation (project rows).

## Pending

Listed in `signoff/pending` as the CI run printed it:

- Stretch goals missed: peak SNDR 78.86 dB against 84 dB (the ideal loop's quantisation alone
  gives 83.3 dB at that amplitude; kT/C and OTA1's noise take the rest); power-down 0.281 uA
  against 0.2 uA (the sequencer's library leakage is 0.278 uA of it; a pfet header with
  isolation would remove it).
- Margin rows of the project: peak SNDR 78.86 dB against 80 dB (14 of the 24 points under it),
  active current 47.55 uA on the dc bench against 47.5 uA. An OTA1 with degenerated sinks that reached about 81
  dB and 46.6 uA is recorded and not taken yet (it misses the common mode at valid with mismatch;
  doc/notes/int-ota1-degenerated-rebuild.md).
- OTA1's noise budgets (project rows): 19.80 uV thermal and 28.27 uV flicker against 8 and
  12 uV, missed after four recorded attempts.
- OTA1's offset (project row): 6.01 mV at one of its three fixed samples against 4.7 mV; the
  samples are a draw in the netlist's device order, and 3 samples pass about 3 times in 4 at
  2.46 mV sigma (doc/notes/ota1-offset-samples.md).

Open findings of the design review (doc/design_review.rst), to be repaired in the next steps:
the Cs1/Ci1 array is not common-centroid (R16); the clock generator's rows are judged on bench
loads (R17); held_low samples five instants only (R18); vcmo dips about 60 mV at each phase edge
(R19; the CMFB's bootstrapped phases now take charge from it too); the 78 dB row has 0.86 dB of
margin where the review asks 2 dB (R20); power-on with the
sequencer's flops at random is not simulated (R24); the stability and noise benches' P1 runs set
two gates of the extracted first integrator on a dangling node (L11); the power-down figure
counts the sequencer's Yosys netlist, not its routed cells (about 0.39 uA with them; L12); the
decimator's response is not given here (L13).
