# hiplet_comp: the NAND SR latch loaded the StrongARM unequally (hysteresis above 1 mV)

**Seen.** First cut of `blocks/hiplet_comp.spice` with the StrongARM outputs (sa_a, sa_b) wired
straight to the NAND SR latch. Ad-hoc run of the comparator bench (the deck that became
`benches/comp.sp`) at tt, 1.8 V, 27 C: after a cycle at -50 mV (y = 0), a +1 mV input left
y at 0 V (expected 1), and so did +1 mV after an overload that had set y = 0; a large input of
either sign gave the right y. The comparator kept its previous decision for 1 mV.

**Cause.** A NAND's series NMOS presents a different gate capacitance depending on the
latch state: with yb high the stack node under the input NMOS is grounded (full Cgs), with yb
low it floats near the output (Cgs largely bootstrapped). So sa_a and sa_b carried loads that
differed by a fraction of a fF in a way set by the previous y, enough to bias a 1 mV
decision toward the old state.

**Fix.** Two identical minimum inverters (L = 0.35 um) between each StrongARM output and the
SR latch input (s_b, r_b keep the NAND-latch polarity). Each StrongARM output now sees one
inverter gate whose load does not depend on y. `signoff sim signoff/hiplet.toml comp --corner
tt,ss,ff`: y = 1 for +1 mV and 0 for -1 mV at every corner, decided 3.5 ns (tt), 13.1 ns
(ss/-40 C/1.62 V) and 2.4 ns (ff/85 C/1.98 V) after p1 rises. The offset itself (with
mismatch) has not been run.
