# Comparator benches: decisions on a few mV were decided by the solver

**Seen.** Ad-hoc runs of the comparator offset deck (benches/comp_offset.sp before its
`.options` line; plain ngspice on the deck that `signoff sim signoff/hiplet.toml comp_offset
--corner tt` wrote, 2026-12-23, schematic, no mismatch): two cycles, the first at -50 mV or
+50 mV and the second at vd, y read at the end of the second P1. At the default tolerances
(reltol 1e-3) the second decision was not monotonic in vd: after -50 mV, y = 1 at vd = -2 and
-1 mV, y = 0 at 0, +1 and +2 mV, y = 1 from +3 mV; after +50 mV, y = 1 from -2 to 0 mV and 0 at
+1 and +2 mV. The first version of the offset search printed vos_comp_mv = -2.25 at tt.

**Cause.** reltol 1e-3 lets each Newton solution sit about 1.8 mV off on the latch's 1.8 V
nodes; the StrongARM regenerates a 1 mV input into a full swing within a few ns, so the
solver's error, not the input, set the outcome. The comp bench's comp_1mv had passed at the
default tolerances because its 1 mV cases follow decisions of the other sign.

**Fix.** Both comparator decks set `reltol=1e-6 vntol=1e-9 abstol=1e-14`. With 1e-5 and 1e-6
the same sweep is monotonic and independent of the previous decision (threshold between -1
and 0 mV, and between 0 and +1 mV); the search then gives vos_comp_mv = 0.25 mV at tt (its
step is 0.5 mV), and the comp bench still gives ok_1mv = 1 and t_decide_ns = 3.5 at tt
(`signoff sim signoff/hiplet.toml comp --corner tt`, same day), and ok_1mv = 1 with
t_decide_ns = 13.07 at ss and 2.34 at ff (`--corner ss,ff`, same day).
