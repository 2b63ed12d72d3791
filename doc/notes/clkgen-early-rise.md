# hiplet_clkgen: early phases rose 10-20 ps ahead of their main phase

**Seen.** Clock-generator bench, ad-hoc runs at tt and ff: p1e and p2e rose 19 ps and 17 ps
before p1 and p2 (erise_min_ns = -0.019 / -0.017); the contract asks that they rise with
their phase or later.

**Cause.** p1 and p2 carry the non-overlap feedback inverter (about 2 fF) that p1e and p2e did
not, so the main phases were the slower ones; the early NAND had the same pull-down as the
main one.

**Fix.** A dummy inverter identical to the feedback one on p1e and p2e, and the early NAND's
NMOS at 0.7 um against 0.84 um in the main NAND (its timed input r on the bottom device).
Rerun: p1e/p2e rise 17 ps (tt) and 12 ps (ff) after p1/p2; the early time moved by less
than 0.05 ns.
