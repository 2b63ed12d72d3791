# hiplet_int1 drawn: top-plate tracks over other nets' plates coupled the summing nodes

**Seen.** `signoff extract` of the first drawing (2026-12-23, extracted netlist): 152 fF of
wiring on each summing node (sp, sn) against the schematic's 4 fF estimate, 63 fF of it from
sp to sn; 46 fF from fp to fn, 75 fF from outp to outn.

**Cause.** The MIM rows had their top-plate tracks (metal4) running over every unit of the row,
so the sp track crossed the sn units' top plates and the reverse; the channels and spines put
each differential partner on the neighbouring track; every net with a track had a spine
across the whole block.

**Fix.** MIM rows routed like the transistor rows: a via2 tab and metal2 stub from each bottom
plate to the channel below, a metal4 strip from each top plate to the channel above, no wire over
another net's plate; vss tracks and spines between differential partners; rows reordered so that
each net's rows are neighbours (sinks, cascodes, pair, mirror, PMOS cascodes, switches, MIM,
bootstrapped switches); spines only for nets on more than one line. Extracted (`signoff extract`,
the first cut's device list): sp 102 fF and sn 107 fF with no sp-sn term, fp and fn 83 fF each
with no fp-fn term, outp-outn 20 fF. With the final device list (2026-12-23): sp 97 fF, sn 105 fF
(largest terms 37 fF to tp/tn, which P2 joins to them), fp and fn 97 fF, outp-outn 22 fF. An
ad-hoc run of a copy of the settle bench (loop-break pins joined, bench bias of 1 uA, input
common mode 0.90 V, ss/-40 C/1.62 V) settled in 299 ns extracted and 300 ns on the schematic.
