# hiplet_bias: bias_ok pulsed high at 0.68 V on the 1 ms supply ramp

**Seen.** startup bench, case c (vdd 0 -> 1.62 V in 1 ms, en high), ff/85 C: bias_ok went high
while vdd was 0.68 to 0.70 V (the replica tail then carried 2.5 nA of its final 0.33 uA), fell,
and rose again at 1.16 V. The figure bias_ok_early_v, which looks at the last rise, read +0.010 V
and hid it. At ss/-40 C and tt the same dump at 0.8 V showed the comparator node rd high.

**Cause.** While the start-up detector sn is high, the start-up device pulls the PMOS gate
line vgp to ground; every PMOS copy is then overdriven and precharges the comparator nodes
(rd, and the regulation detector's rx) high. When sn fell, those nodes were still high and the
NMOS sinks, biased by a core still at nA, discharged them only slowly.

**Fix.** rd and rx get NMOS pull-downs gated by sn (held low while the start-up acts), and
bias_ok requires a regulated core (rx) and a rising-edge delay. The dumps of case c at
ss/-40 C/1.62 V and ff/85 C/1.98 V then show one rise only (at 1.41 V and 1.18 V), bias_ok below
a quarter of vdd before it.
