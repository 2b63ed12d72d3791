# model: INT2's a2, b2 and Cs2 were the plan's values, typed in

**Seen.** model/characterise.py gave the model INT2's a2 = 0.25, b2 = 0.125, Cs2 = 0.125 pF,
c2_hold = 1 and c2_int = 1.375 from the plan, at every corner and sample (design review, lesser
points after R24). On the dc run at tt (build/sim-dc-tt2, 2026-12-24) model_state's one-cycle
fit of u2 showed 0.18 mV against y: b2 1.6e-3 off.

**Fix.** In the integrators' deck's one run: b2 from INT2's part of the DAC selects' swap (the
same selects move INT2's DAC halves; Cs2's bottom plates are shorted in P2, so INT2's input does
not move it), finite gain taken out as for a1; INT2's feedback factors and gate and integrating
capacitances in both phases, measured as the noise bench measures INT1's (INT2_AC, run inside
the noise bench's phase loop after INT1's sources are back at 0), give Ci2, c2_hold and c2_int;
a2 = Cs2/Ci2 from INT2's netlist (MIM area, Cs2 and Ci2 drawn of one unit; noise_post's
cs_over_ci_of_netlist, which now takes as Cs only the MIMs fed from the input pin, since INT2's
DAC halves share Cs2's top plate); Cs2 = a2 Ci2. What the feedback factors leave beside a2 and
b2 is printed as ct2_over_ci2 and must lie in -0.005 to 0.1.

**Tried first.** a2 = (1/b2f - 1/b1) - b2 from the feedback factors alone: 0.2608 at tt, 4 %
high, because the top plates' parasitic (about 5.4 fF) joins the summing node with Cs2; that
puts INT2's output off by about 0.01 x 0.56 V = 6 mV a cycle, four times model_state's limit.

**Figures** (the characterisation of the tt dc run's netlist, 2026-12-24): b2 0.12477, a2 0.25,
Ci2 500.0 fF, Cs2 125.0 fF, Ct2/Ci2 0.0108, c2_hold 1.0741, c2_int 1.4597 (plan 1.0 and 1.375);
model_state on that run with them: u2 0.159 mV worst, 0.044 mV rms (0.267 and 0.181 mV with the
plan's values), u1 unchanged (0.376 mV). The deck's run time grows by the four one-point AC
analyses.
