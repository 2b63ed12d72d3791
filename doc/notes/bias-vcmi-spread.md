# hiplet_bias: vcmi as Iu times a resistor spread 0.24 to 0.38 V over corners

**Seen.** With vcmi made as a copy of the core current into a res_high_po resistor (1.12 Mohm),
operating points (plain ngspice, the project's model sets) gave vcmi = 0.311 V at tt/27 C,
0.244 V at ss/-40 C/1.62 V and 0.375 V at ff/85 C/1.98 V, against the 0.25 to 0.30 V that the
OTA's headroom (ss/-40 C) and the P2 kick (85 C) allow.

**Cause.** The beta-multiplier current times a resistor of the same kind is PTAT-like: the core
runs near weak inversion (Iu ~ n UT ln4 / Rs), so Iu*R rises with temperature by ~50% from
-40 C to 85 C, plus the process spread of n.

**Fix.** vcmo is made as two copies of Iu: one flows through Rvo (two 260 um segments) into an
NMOS diode (W = 2, L = 4) whose Vgs falls with temperature and cancels most of the rise of
Iu*Rvo; the other flows into a divider of eleven equal segments from vcmo, and vcmi is the tap
at 4/11. Over the twelve points of the startup bench vcmo is 0.716 to 0.785 V and vcmi 0.260 to
0.286 V (tt/27 C: 0.749 and 0.272 V). Smaller diodes (W = 8, L = 1) left vcmi at up to 0.303 V.
