# hiplet_int1 drawn: a licon slot of each res_high_po at its poly's end (licon.15)

**Seen.** The kit's KLayout deck sky130A.lydrc with its front-end group on (the deck ships it
off), on build/layout/hiplet_int1.gds from `make layout` at commit 87d843b: licon.15 (npc
encloses a licon on poly by 0.1 um) twice, at (51.007, 93.725) and (77.067, 93.725) um, and
licon.8 (poly encloses a licon by 0.05 um) at the same two slots. The sign-off's DRC of the
same GDS passed (`signoff run signoff/hiplet_int1.toml`, SIGNOFF PASS): it does not judge
licon.15.

**Cause.** `resistor()` in layout/hiplet_int1.py placed both heads' 2 x 0.19 um slots 0.08 um
from the left end of each 2.08 um head. On the second head that put the slot's outer edge on
the poly's end, where the npc, drawn 0.095 um beyond the poly, enclosed it by 0.095 um and the
poly by nothing.

**Fix.** Each slot sits 0.08 um inside its own head's outer end (the second head's slot moved
0.08 um inwards, its li with it): npc encloses both slots by 0.175 um, poly by 0.08 um. The
resistor bodies (polyres) are unchanged, so LVS and the resistors' l = 19 um are too; the
extracted capacitances of brp and brn to vss fell by 0.09 %.

**Check.** tests/test_layout_rules.py (in `make test`) runs a run-time copy of that deck with the
front-end group on, on the three drawn cells, and fails on any licon.15; its planted case
(tests/faults/int1_rb_slot_at_head_end.patch, the slot put back at the end) gives the two hits
above. On 2026-12-26 the fixed GDS gave no licon.15 and no licon.8; the same deck's m3.3ab,
licon.7 and licon.12 hits were not looked into.

**int1_cm after the fix.** `.ci/run` on a fresh clone of 3e1ef2d (2026-12-26): hiplet_int1
SIGNOFF PASS; int1_cm 4.14 mV at tt, 1.78 mV at ss, 4.02 mV at ff, where the sources before the
fix read 1.73 mV at tt (`signoff sim signoff/hiplet_int1.toml int1_cm --corner tt`, the same
day) and 3.27 mV at ff (the CI run of ef489d9). The extracted netlists differ in 22 wire
capacitances, each by under 0.1 %. The int1_cm deck of the sources before the fix, at tt, run in
ngspice with one wire capacitance changed by 10 zF (bn to brn, 74.57 aF to 74.58 aF; brn to vss,
7.75724 fF to 7.75725 fF), read 3.45 mV and 1.57 mV: the bench's figure moves by about 2 mV
with changes far below anything physical, so the shift is of the transient's numerics, not of
the resistors' heads. The row's limit is 30 mV.
