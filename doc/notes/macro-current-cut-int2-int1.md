# Active current: about 2 uA taken out of INT2 and INT1 for a 5 % margin

**Seen.** i_active 48.6 uA at tt (CI run on a fresh clone, 2026-12-24), 1.4 uA under the
50 uA row; a margin of 5 % (47.5 uA) asks for at least 1.1 uA less, about 2 uA to be safe, with
OTA1's slew and settling kept.

**Cause.** Every PMOS current source in the integrators is a copy of 0.46 ib (ib 1 uA at tt):
INT1 62 units with its two bias branches, INT2 14. The sinks must carry half the tail plus one
top source at the vcmfb_ref replica's density (1 uA a unit), so the tail, the top sources and
the sink count move together.

**Change.**
1. INT2: tail 4 to 3 units, top sources 4 to 3 a side, sinks 3 to 2 a side (1.5 + 3 = 4.5
   units of 0.465 uA into 2 units: 1.046 uA a unit; each unit's seven degeneration segments are
   l 18 um instead of 19, so that the drop matches the replica's 0.14 V at 4.6 % more current).
   INT2 settles about 72 fC a side against INT1's 0.55 pC; its top sources stay equal to its
   tail. Three units less: about 1.4 uA at tt.
2. INT1: tail 26 to 24 units and top sources 17 to 16 a side, sinks 14 to 13 a side (12 + 16 =
   28 units into 13: 0.99 ib a unit, as before), the sinks' Rk segments l 20.54 um so that 13
   units see 1/13 of the replica's resistance. Four units less: about 1.8 uA at tt. (A first try
   moved two tail units to the top sources, 24 + 2 x 18: the same 62 units, and the dc bench gave
   the same current.)

**Runs.** `signoff sim signoff/hiplet.toml dc --corner tt -j 1` (2026-12-24, INT1 extracted):
with change 1 and INT1 at 24 + 2 x 18 units, i_active_ua 47.38, ones_density 0.75 (met);
with both changes and the second replica unit in hiplet_bias (8 Iu into vcmfb_ref, 1 uA more,
int-cmfb-switch-body-effect.md): i_active_ua 46.31 (control-side switches low-Vt, a version not
kept) and 46.64 (the deck's own figure with the switches in their isolated p-well; that run's
post step stopped on the model's characterisation, see the same note), 2.0 to 2.3 uA under the
48.6 uA before.

**Bench expectations.** The stab bench checks INT2's supply over its bias input against
0.46 x 14 = 6.44 within 15 %; with 11 units it reads 4.96 (-23 %) and prints ERROR, so the
stab rows give no figure until that expectation follows the design (0.46 x 11 = 5.06; INT1's
58 units read 27.0 against 28.52, inside 15 %). The phase margins that the deck prints on its
info lines are reported with the run. The noise bench's INT1 check (0.46 x 62) holds within
15 % (58 units: -6.5 %).
