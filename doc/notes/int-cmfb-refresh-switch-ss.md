# The CMFB's control-side refresh switches stop conducting at ss, 1.62 V, -40 C with mismatch

**Seen.** The wake bench at ss (1.62 V, -40 C, res and cap high) with signoff's three mismatch
samples, its input at +0.5 FS DC (0.45 V differential on 0.9 V of common mode, as the dc bench's),
INT1 extracted, the other blocks schematic, the sequencer co-simulated (`signoff sim
signoff/hiplet.toml wake --corner ss`, 2026-12-25, on the sources of commit 8a3c947 with the
bench's new input and its new figure cm_conv_mv): cm_err_mv at valid 43.7 mV (sample 1), 91.1 mV
(sample 2), 9.4 mV (sample 3) and 16.7 mV without mismatch, against 30 mV; while converting
(cm_conv_mv, the P2 ends from int_rst's release to the end of each wake's window) 71.2, 113.4,
19.5 and 17.6 mV, INT1 above vcmo (sample 2: +113 mV), INT2 within 11 mV. At the bench's earlier
input of zero the same samples gave 16.5, 26.8 and 6.9 mV at valid (4.4 mV without mismatch):
the fault hid under the 30 mV there.

**Cause.** At ss, 1.62 V, -40 C the control node (cmc, c1 in hiplet_top) settles at the NMOS
sinks' balance, 0.69 V. The four control-side refresh switches (nfet_01v8 W 0.42 um, L 0.15 um,
gate on p1 or p2 at vdd, bulk at vss) then have Vgs = 0.93 V against a threshold of 0.95 V at
0.69 V of source-to-bulk voltage, with a mismatch sigma of 53 mV (60 copies with the kit's
mismatch models at ss/-40 C, constant-current threshold at 100 nA x W/L): in weak inversion even
without mismatch. Ron at that level is about 0.2 Mohm without mismatch (80 kohm at a 0.65 V
source, 0.26 Mohm at 0.70 V) and rises about threefold for each 50 mV of threshold, so which
chips fail depends on mismatch. In P1 Cr's control plate starts at vcmfb_ref + (output - vcmo); with
the outputs swinging, the plate on the high side must deliver its charge through a source at cmc
(Vgs 0.93 V), the one on the low side pulls through a source at its own lower level (Vgs up to
1.2 V), so the refresh pulls cmc down more than up, the sinks draw less and the output common
mode sits high. At zero input the plates move little and the asymmetry is small.

**Fix.** A bootstrapped phase for the four control-side switches of each integrator:
hiplet_bootph (hiplet_bootsw without its main switch, its boosted gate node the output), two per
integrator, on the early phases p1e and p2e, ref on vcmo, and its boot capacitor's bottom plate
discharged on the other phase's early phase. The switches' gates sit at about vcmo + 0.85 vdd
while on: 2.07 to 2.12 V at ss/-40 C/1.62 V (Vgs 1.38 to 1.43 V at the control level), 2.35 to
2.39 V at ff/85 C/1.98 V (2.46 V at the turn-on's overshoot), where the switches' gate is at
most 1.80 V over their channel in INT2 and 1.85 V over INT1's control level (24 us runs of the
wake bench's deck at ss and ff with the boosted nets and INT2's plates saved, 2026-12-25, with
the switches still at W 0.42 um; at W 0.84 the switch bench's boost is about 10 mV lower). The
switches are W 0.84 um, L 0.15 um (threshold 0.89 V and 25 mV sigma at ss/-40 C, 0.69 V of
source-to-bulk voltage, against 0.95 V and 53 mV at W 0.42 um), so their channel and overlap
charge on the control node stay under 1 fC. The cell
takes its boot charge from vcmo (buffered), none from the control node. First integrator
redrawn (the two cells right above the switches they drive, at the right end of their row),
DRC and LVS clean.

Steps on the way, each run with `signoff sim` at ss or a debug copy of one of its decks:
- On the main phases (p1/p1_b, p2/p2_b): the common mode at valid read 35.0 to 52.6 mV at ss,
  without mismatch too, the common mode under vcmo (INT2 by 20 to 50 mV). The cell turned its
  switches off about 1.75 ns after p2 fell, the output side's hiplet_bootsw about 0.9 ns after,
  so at the end of P2 the output side opened first and what its switch injected reached Cr
  through a control side still conducting. On the early phases the control side opens 2 to 5
  ns before the main phase's end: 2.0 to 7.7 mV at valid over the three samples and 4.96 mV
  without mismatch (ss, 2026-12-25).
- The gain bench's own check (INT1's common mode within 50 mV of vcmo after 17 cycles) then
  failed at ss/-40 C/1.98 V with 50.5 mV: vcmo sagged 85 mV under its reference by the end of
  the bench. Each cell took about 70 fC a cycle from vcmo, half of it while Mcb, on ph_b, still
  conducted as Min joined the bottom plate to ref (a stand-alone run of the cell at ss and ff).
  With Mcb on the other main phase, 37 fC; the gain bench then read 19.5 to 34.6 mV at ss (8.6
  to 18.7 mV before the change, 16.2 to 29.4 mV with pc on the early phases, below: it reads the
  common mode against vcmo, which dips at each phase start, there by 74 mV before the change and
  115 mV then at the start of P1, its phases ideal sources).
- The crossings (`make crossings`, 2026-12-25) missed bootph_ron at ss/-40 C/1.62 V with the
  resistors and capacitors low: 38.3 kohm against 20 kohm, the boost 83 mV lower there (the MIM's
  low corner against parasitics that are mostly gates and wire). The switches at W 0.84 um: 8.5
  kohm there on a copy of that run's deck (5.7 kohm with a 7.5 um boot capacitor too, not
  taken); at the crossing of ff with them high, bootph_stress -302 mV at W 0.84 um (-291 mV at
  W 0.42 um).
- A 6 x 6 um boot capacitor, for more room under vdd: the 7 x 7 um one keeps the gate within
  1.79 V of the channel at ff/1.98 V, and gives Ron 14.3 kohm at a 0.80 V source at ss/-40 C/
  1.62 V (switch bench); the 6 x 6 um one gave 40 kohm there. Kept 7 x 7 um.

- pc on the other main phase (p2 for the P1 cell, p1 for the P2 cell) put about 40 fF of the
  first integrator's wiring on p1 and on p2 and almost none on p1_b and p2_b; the main phases
  then lagged their complements more, every hiplet_bootsw on them took more charge from its
  input as it turned off (INT2's Cs2 bottom plate fell 0.56 V in the gap after P2 against 0.05
  V before), and in the sleep bench at ff INT2's summing node fell to -0.061 V (+0.161 V before
  the change; its row's limit -0.2 V). The channel order of the switches' row had also given
  p1 and p2 new neighbours along it (rst_b and dp, 16 fF each). pc on the other early phase
  (p2e, p1e), the row's old channel order kept and the two cells moved right, above their
  switches at the row's right end: p1 184 fF and p2 125 fF of wiring (182 and 124 before the
  change; p1e and p2e 79 and 81 fF, 38 before, which drive only NMOS gates); INT2's summing node
  -0.010 V at ff (`signoff sim signoff/hiplet.toml sleep --corner ff --samples 0`, 2026-12-25).
  Not traced further: at the end of P1 INT2's output common mode still dips by about 0.25 V for
  a few ns at ff (0.09 V before the change; a copy of the sleep deck with INT2's nodes saved, at
  45.9 us), in the gap between the phases, and is back within the first ns of P2.

Cost: about 1.1 uA at typical (i_active 48.58 uA before, 49.66 uA after in the dc bench at tt,
`signoff run` in the work tree on 2026-12-25: the boot capacitors' recharge, the boosted nodes and
the phases' added load, four cells in all), still under the 50 uA row; and 28 um more height in
the drawn first integrator (about 204 x 290 um).

In CI (`.ci/run` on a fresh clone of 9957a71, 2026-12-25, the switches at W 0.84 um):
cm_at_valid_mismatch_ss 6.48, 8.10 and 10.28 mV at ss samples 1 to 3 (cm_conv_mv 14.7, 12.7 and
14.1 mV), cm_at_valid 6.62 to 16.72 mV over tt, ss and ff, cm_at_valid_mismatch 9.80 to 15.04
mV at tt, the sleep bench's common mode 7.04 to 13.81 mV, i_active 49.45 uA at tt. Against the
run of c5248c1 (W 0.42 um) the common mode at valid rose at ff from 7.42 to 16.72 mV and at tt
sample 3 from 8.88 to 15.04 mV; where the wider switches' charge goes was not traced.

Not taken: the switches in an isolated p-well with their bulk on their source side (on a gate at
vdd, 26 kohm at a 0.70 V source at ss/-40 C without mismatch and 0.14 Mohm at 0.80 V: still at
the edge of weak inversion); a PMOS in parallel on the
complementary phase and hiplet_bootsw with its input on cmc (both tried on a copy of the
extracted first integrator in the +0.5 FS wake at ss, sample 1, before this step: 66.9 and
97.8 mV at valid; the second takes its boot charge from the control node each cycle).
