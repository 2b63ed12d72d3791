# Hiplet blocks: ports, levels and the contracts between them

One block a file, each a hand-written SPICE subcircuit on sky130_fd_pr__nfet_01v8,
sky130_fd_pr__pfet_01v8, sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__res_high_po, with the
reason for each device's size in a comment beside it; each file opens with one line, and the
circuit's description is here. Every MOS carries ad, as, pd and ps. In a schematic block each
MIM capacitor carries its bottom-plate parasitic (about 15% of its value to vss, as an
explicit capacitor) and the block the estimated wire load of its long nets; a drawn block
(hiplet_int1, hiplet_bootsw) holds kit devices only, the extraction giving both. No ideal
source, switch, delay or amplifier inside a block. No m= on a subcircuit of the project:
repeat the instance.

All digital signals swing 0 to vdd (1.62 to 1.98 V). "x_b" is the complement of x.

## hiplet_clkgen
    .subckt hiplet_clkgen vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ibc
- ibc: a bias current from hiplet_bias (2 Iu, about 0.5 uA at tt) into an NMOS diode that
  biases the current-starved discharge of the delay cells.
- clk_seq = clk AND en, the first gate: nothing downstream toggles while en is low.
- p1 (clk high) and p2 (clk low) are non-overlapping, gap 5 to 15 ns at every corner; p1e and
  p2e fall 2 to 5 ns before p1 and p2 and rise with them or later. While clk_en is low all
  four phases are low (complements high). Each output drives up to 200 fF with edges
  under 3 ns.

Circuit notes (from the block file):

```
drivers for 200 fF per output.

Ports: vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ibc
- clk_seq = clk AND en (the first gate, NAND ck_n = NOT(clk AND en)): with en low nothing
  downstream of it toggles; clk_seq feeds the sequencer.
- clk_en (from the sequencer, changes shortly after a rising clk_seq edge) is retimed by a
  NAND D latch transparent while clk_seq is low, giving en_l that changes only after a
  falling edge. P1 is requested by clk AND en_l (en_l never changes while clk is high: no
  runt P1); P2 by NOT clk AND (en AND en_l AND clk_en) (clk_en falls while clk is high,
  so no P2 starts after the last P1; en_l rises after a falling edge, so the first phase is
  an almost whole P2). The burst therefore starts with P2 and ends with a whole P1.
- Non-overlap: x1 = NAND(request 1, NOT p2), x2 = NAND(request 2, NOT p1); the feedback is
  taken at the driven outputs p1/p2 through small inverters, so the gap holds at the pins.
- Delay cells: each timed edge is the discharge of an nfet gate capacitor by two paths in
  parallel: a long-channel NMOS (W 0.42 um) whose current rises with supply and falls with
  temperature, and a current-starved path, copies of the ibc diode (ibc = 2 Iu from
  hiplet_bias, about 0.5 uA at tt) behind a switch, whose current is flat with supply and
  rises with temperature. The two trends partly cancel: the spread of the early time over
  the corners and the supply and temperature ends fell from 2.44 to 1.87 times.
  Cell A (on the turn-on edge, after x falls) sets most of the non-overlap gap; cell E
  (on the turn-off edge) delays the main phase behind its early phase (2 to 5 ns).
- Outputs: p = NAND(r, vdd) -> 3 inverters, p_e = NAND(q, r) -> 3 inverters (the same
  gates, so p_e rises with p), complements from the NAND output through 2 inverters (they
  lead their phase by one small inverter delay).
- Power-down (en low, clk running): every gate is static and holds; all devices are at
  L >= 0.35 um (pfet_01v8 at 0.15 um leaks about 57 nA/um at ff/85 C, at 0.35 um below
  1 pA/um).
```

## hiplet_bootsw
    .subckt hiplet_bootsw vdd vss ph ph_b in out
- Constant-Vgs NMOS switch: on while ph is high (gate about in + vdd), off while ph is low.
  Ron at most 3 kohm for in from 0.3 to 1.4 V at ss, -40 C, 1.62 V. While on, every gate-channel
  and junction voltage stays within vdd, with the exceptions the circuit notes give. Used for every switch at a mid-rail node: the input
  sampling, integrator outputs, INT2's input, the CMFB refresh at the output side and VCMO,
  and the reset shorts.

Circuit notes (from the block file):

```
Ports: vdd vss ph ph_b in out. On while ph is high: the switch gate g sits at about
v(in) + 0.9*vdd (0.90 to 0.94 vdd over the corners); off while ph is low: g held at vss.
Off phase (ph low, ph_b high): the boot capacitor Cb is charged to vdd (ct through Mct,
cb through Mcb); g is pulled to vss through the cascode Mgc/Mgd; x sits at vdd so Mtg is off.
On phase (ph high): Mxk pulls x to cb, Mtg connects ct to g, Min connects cb to in, and
Mxb (gate g) then keeps x at cb, so ct = g = in + vdd*Cb/(Cb+Cg) and x = in; Mgu holds gm,
the cascode's source, at vdd.
While on, every gate-to-channel, drain-to-source and source/drain-to-body voltage stays within
vdd (switch bench, project row bootsw_stress). Mgc sits in an isolated p-well (deep n-well on
vdd) tied to gm, so its drain on g sees g - vdd and no n+ on g faces the substrate. Exceptions:
gate to bulk of Msw, Min and Mxb (gate g) while their channels conduct, and the n-well of ct to
the substrate (v(in) + 0.9 vdd while on: a well junction, not a pair of device terminals). At
the turn-off edge, for under a nanosecond, Mgc carries up to v(in) + Vt drain to source while
it discharges g.
Both PMOS n-wells (Mct, Mtg) are tied to ct, the highest node of the cell (at turn-off ct
dips ~0.25 V below vdd for about 1 ns before Mct restores it: a slight forward bias only).
No static current in either phase (only subthreshold leakage).
```

## hiplet_bootph
    .subckt hiplet_bootph vdd vss ph ph_b pc ref out
- The bootstrapped phase of the CMFB's control-side refresh switches: out is vss while ph is low
  and about ref + 0.85 vdd while ph is high. Each integrator holds two, on the early phases
  (p1e, with pc = p2e, drives p1bt; p2e, with pc = p1e, drives p2bt) and ref on vcmo: 2.07 to
  2.11 V at ss/-40 C/1.62 V and 2.35 to 2.39 V at ff/85 C/1.98 V on the drawn first
  integrator's nets (a 24 us debug run of the wake bench's deck, 2026-12-25).
- pc is the other phase (its early phase): it discharges the boot capacitor's bottom plate
  inside ph's low time, 5 to 20 ns from ph's edges (the clock generator's gaps and early
  margins), so that the plate is never pulled to vss while Min joins it to ref. The early phases
  and not p1 or p2: a load on a main phase delays it against its complement and widens the
  turn-off shoot-through of every hiplet_bootsw on it. In power-down, where both main phases are low, the
  plate rests 30 to 60 mV above vss on the devices' off-state leakage (85 C).
- hiplet_bootsw without its main switch: the same boot capacitor (7 x 7 um), precharge, gate
  pull-down cascode in an isolated p-well and x node, its gate node g now the output out and
  its input in now ref. Drawn as a cell of its own (layout/hiplet_int1.py), placed inside the
  first integrator right above the switches it drives.
- Why: on a gate at vdd the control-side switches (nfet_01v8 W 0.42, L 0.15 um, between Cr's
  control plate and the control node at 0.61 to 0.69 V, or vcmfb_ref) have Vgs 0.93 V at
  ss/-40 C/1.62 V against a threshold of 0.95 V (W 0.42 um) with a mismatch sigma of 53 mV, in
  weak inversion, and the common mode sat up to 91 mV off (the wake bench with mismatch at ss,
  doc/notes/int-cmfb-refresh-switch-ss.md). On out their Vgs is about 1.4 V there, and the
  switches are W 0.84 um (threshold 0.89 V, 25 mV sigma). Referred to
  vcmo, a buffered node, the boost takes its charge (about 37 fC a cycle per cell) from vcmo and
  none from the control node.
- While on, every device terminal pair on the boosted nodes, and the switches' gate to their
  channel at the control level, stays within vdd (switch bench, rows bootph_stress and
  bootph_ron); the exceptions are hiplet_bootsw's: gate to bulk of the NMOS whose gate is out,
  and Mgc at the turn-off edge.

## hiplet_rstsw
    .subckt hiplet_rstsw vdd vss rst rst_b p1 p1_b p2 p2_b a b
- The differential reset short across an integrator's outputs (a = outp, b = outn); both
  integrators hold one (XRS). It sits inside the drawn first integrator, so it holds kit devices
  only (no ideal capacitor or source); the wire loads stand on the parent's output nets.
- It must hold for any length of power-down, where rst is high, rst_b low, the phases gated low,
  the OTAs off and their outputs floating up toward vdd: nothing in it relies on a stored boost
  while the phases are gated. Three shorts in parallel:
  - a PMOS on rst_b (W 0.42 um, L 0.15 um, n-well on vdd): with its gate at vss and a/b near vdd
    it conducts with Vsg near vdd (a few kohm), and holds while the bias starts and the OTAs
    first push their outputs up. It needs no boost. Once the CMFB brings the outputs to vcmo
    (0.71 to 0.79 V) it is weak, and in conversion (gate at vdd, a/b below 1.4 V) it is off.
  - two hiplet_bootsw, one on while rst AND p1 (refreshed in P2), one on while rst AND p2
    (refreshed in P1): they hold the outputs together at vcmo through the reset cycles while
    clk_en runs, where the PMOS cannot. With the phases gated both are off, and an off
    hiplet_bootsw holds no charge of its own (its boot capacitor sits charged from vdd through
    its precharge devices), so the static state of a long sleep is their refreshed state. The
    two are mirrored (input side a for one, b for the other) so that their boot capacitors load
    both outputs alike.
  - the gates: s = rst AND p as s_b = NAND(rst, p) and s = NOR(rst_b, p_b), one gate each so that
    both edges come together like p and p_b; minimum width, L = 0.35 um (powered in power-down).
- The release: int_rst falls a few ns after the clock's rising edge, before p1 rises (non-overlap
  gap 5 to 15 ns), so the P2 short has already opened and the P1 short never turns on in the
  last reset cycle: no runt pulse reaches a bootstrapped switch.
- Shown by the sleep bench (rows sleep_u_release, sleep_first_bits and their mismatch rows): the
  state a long power-down leaves, then en rises; u1 and u2 when int_rst falls, and the first
  bits after valid. The wake and pd benches hold the rows t_valid, cm_at_valid, held_low and
  i_powerdown with it.

## hiplet_comp
    .subckt hiplet_comp vdd vss inp inn p1 p2 out_en y dp dp_b dn dn_b bs
- StrongARM latch, NMOS input (common mode about 0.75 V, each side 0.4 to 1.1 V),
  evaluating while p1 is high and resetting while it is low; a NAND SR latch holds y.
- y = 1 when v(inp) > v(inn), stable from early in P1 through the whole of P2.
- DAC selects, timed by p2: dp = y AND p2, dn = (NOT y) AND p2, with complements; each
  drives up to 100 fF.
- bs = y AND out_en, buffered to drive 50 fF (a kit inverter in the benches).
- Input offset: the input pair (W 1 um, L 0.35 um) sets it, about 13 mV sigma from the kit's
  threshold mismatch; the cross-coupled NMOS and PMOS add about 2 and 1.4 mV (their threshold
  errors reach the input times 0.035 and 0.045). The comp_offset bench gives 15.9 mV over the
  row's 8 seeds at tt.
- Load on INT2's outputs: about 2.2 fF a side while deciding (the pair's gate capacitance in the
  model, nodes discharged), 0.6 fF in precharge. Kick-back through the comp bench's 40 kohm and
  0.3 pF a side: 1.9 to 3.2 mV on each input, 0.52 to 0.76 mV differential (ss to ff), at p1's
  rising edge (evaluation) and falling edge (precharge).

Circuit notes (from the block file):

```
Ports: vdd vss inp inn p1 p2 out_en y dp dp_b dn dn_b bs
- inp/inn: INT2's outputs (common mode about 0.75 V, each side 0.4 to 1.1 V).
- p1 high: the StrongARM evaluates; p1 low: it is precharged (both outputs high), and the
  NAND SR latch holds y through P2.
- y = 1 when v(inp) > v(inn).
- dp = y AND p2, dn = (NOT y) AND p2, dp_b/dn_b their complements; each drives up to 100 fF.
- bs = y AND out_en, buffered for 50 fF.
Power-down (p1, p2, out_en low): the StrongARM is precharged, its tail is off (L = 0.5 um
keeps the only leaking path small); every static gate uses L = 0.35 um against leakage at
ff/85 C (pfet_01v8 at L = 0.15 um leaks about 57 nA/um there, at 0.35 um below 1 pA/um).
Sizes: the input pair is sized for offset (about 14 mV sigma from the kit's threshold mismatch;
input capacitance about 2.2 fF a side while deciding, 0.6 fF in precharge); 1 mV is still decided
in under 10 ns at ss/-40 C/1.62 V (100 ns budget). The latch devices, whose mismatch reaches the
input divided by 20 or more, stay small, and the drivers give edges of a few ns, not faster.
```

## hiplet_bias
    .subckt hiplet_bias vdd vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc
- ibc: 2 Iu (about 0.5 uA at tt), sourced into the clock generator's NMOS diode.
- Beta-multiplier on res_high_po with a start-up circuit that en disables, and a power-down
  switch: with en low every current is zero and bias_ok is low.
- ib1, ib2: 1.0 uA each, sourced from vdd by PMOS mirrors into the integrators' NMOS diodes
  (pin voltage 0.4 to 0.9 V).
- vcmfb_ref: the gate of the replica NMOS unit, a diode-connected nfet_01v8 W = 2 um,
  L = 2 um, carrying 1.0 uA from the same reference as ib1 and ib2. An integrator whose
  NMOS sinks are N such units, each carrying 1.0 uA at balance, has its common-mode
  feedback settle at vcmo when its control node sits at vcmfb_ref.
- vcmi: 0.25 to 0.3 V (OTA input common mode); vcmo: 0.75 V (output common mode). Both
  drive switched-capacitor loads: decoupled inside the block.
- bias_ok: high once the bias current is within range and a replica of OTA1's input
  stage at vcmi has its full tail current; low in power-down.

Circuit notes (from the block file):

```
and a bias-good flag.
Ports: vdd vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc
Core: Mn1 (diode, 1x) and Mn2 (4x, source degenerated by Rs on res_high_po), PMOS mirror
Mp1/Mp2; core current Iu = 0.26 uA a branch at tt (0.19 at ss/-40 C, 0.34 at ff/85 C). Every output is a PMOS copy of Iu:
  ib1, ib2       4 Iu = 1.0 uA each, sourced into the integrators' NMOS diodes (0.4 to 0.9 V)
  vcmfb_ref      4 Iu = 1.0 uA into the replica NMOS unit (nfet_01v8 W = 2 um, L = 2 um, diode)
  vcmo           2 Iu into Rvo + an NMOS diode (Vgs falls and Iu*R rises with temperature),
                 copied by a unity-gain buffer (4 Iu)
  vcmi           the vcmo reference divided by 11/4 (res_high_po): about 0.277 V, copied by
                 a unity-gain buffer (8 Iu)
  bias_ok        high when all of: the bias current is within range (rx: the core is
                 regulated, its Mn2 saturated, so Iu is not starved by the supply; ry: Iu is
                 not above ~1.5x its regulated value, as right after the start-up kick; sn:
                 the start-up detector has released), a replica of OTA1's input stage (PMOS
                 tail Iu, ~55 to 70 mV of extra headroom taken by Rm, input PMOS with its
                 gate at vcmi) delivers more than 0.77 Iu, and en; then a ~2 us rising-edge
                 delay (Iu into 0.5 pF) and a Schmitt trigger give one clean full-swing edge.
                 Falls within a few ns of en falling.
Power-down (en low): Mpdp pulls the PMOS gate line vgp to vdd and Mpdn the NMOS line vgn to
vss, so every branch is off; the start-up pull-up is cut by en, and every logic input node is
held at a rail, so only leakage flows. Powered static logic uses L >= 0.35 um; every PMOS
that holds vdd while off has L >= 0.35 um (pfet_01v8 at L = 0.15 um leaks about 57 nA/um at
ff/85 C/1.98 V).
```

## hiplet_int1 and hiplet_int2

hiplet_int1 is drawn (layout/hiplet_int1.py, doc/layout.md): its file holds kit devices only;
its wire loads and the MIM bottom-plate parasitics come from the extracted layout, so the
netlist that LVS compares holds none, and every bench simulates the extracted netlist.
hiplet_bootsw and hiplet_bootph are drawn too (cells of the same script) and have lost their
estimated loads the same way; hiplet_int2 keeps its estimated wire loads and bottom-plate
capacitors. Its copies of those two cells are their schematics in the decks that name
hiplet_int2 (signoff takes a child's netlist from its schematic file), and their extractions in
the active bench, which names the two cells itself (benches/active.py).
    .subckt hiplet_int1 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
    +  p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
    +  sp sn gp gn cmc cmg
  (hiplet_int2: the same ports.)
- Loop-break pins: sp/gp and sn/gn are the summing-node side and the OTA-gate side of each
  input, cmc/cmg the CMFB-capacitor side and the NMOS-sink-gate side of the CMFB control node.
  hiplet_top joins each pair (sp = gp, sn = gn, cmc = cmg); the stab and noise benches hold them
  apart for AC, the settle and gain benches join them as hiplet_top does.
- OTA: fully differential folded cascode. PMOS input pair in its own n-well tied to its common
  source (no body effect: headroom at ss/-40 C), NMOS folding sinks and cascodes, cascoded PMOS
  current sources on top. Bias: ib flows into an NMOS diode (W/L = 1/8) whose Vgs is the NMOS
  cascode bias; two copies of it in series each feed about 0.46 ib into the PMOS reference diode
  (W = 2, L = 2, the unit of every PMOS current source) and into the PMOS cascode bias diode
  (W/L = 1/19). Every PMOS current source is repeated reference units (the kit's W bins break W
  ratios); every NMOS sink is repeated W = 2, L = 2 units of the vcmfb_ref replica, gated by the
  CMFB control node, so that the sinks carry half the tail plus one top source each at balance
  when the control node sits at vcmfb_ref. With ib at zero every mirror is off.
- CMFB: dynamic switched capacitor. Cc from each output to the control node; Cr = Cc across Cc
  in P1 (the holding phase, so Cr does not load the P2 settling) and recharged between vcmo
  (bootstrapped switch) and vcmfb_ref (small NMOS) in P2. Cc is also the outputs' differential
  load in P2, which holds the outputs against the P2 kick. Cr's output side switches on the main
  phases through hiplet_bootsw; its control side (to cmc in P1, to vcmfb_ref in P2) through
  small NMOS (W 0.84, L 0.15 um) whose gates are the bootstrapped early phases p1bt and p2bt of
  two hiplet_bootph: about 1.4 V of Vgs at the control level where vdd gave 0.93 V, and the
  control side opens first at the end of each phase, so that Cr's charge is set on its control
  plate, the side with the small parasitic.
- Integrator: bottom-plate sampling with early phases. P1: the Cs bottom plates sample inp/inn
  through bootstrapped switches, the top plates sit at vcmi and open first (p1e). P2: the top
  plates go to the summing nodes (p2e), the bottom plates to refp/refn as dp/dn select. INT1:
  Cs1 0.6 pF, Ci1 2.4 pF per side (4 units of Cs1). u1 = v(outp) - v(outn), x = v(inp) - v(inn),
  y = +1 when dp is high in P2 and -1 when dn is: u1[n+1] = u1[n] + 0.25 (x - y FS),
  FS = v(refp) - v(refn) = 0.9 V (p side to refp when dp, to refn when dn; n side the other way).
- INT1's P2 kick: at the start of P2 each Cs1 bottom plate moves by up to 0.95 V. It reaches
  its reference switches through a 20 kohm res_high_po resistor, so it moves in about 10 ns and
  the OTA takes part of the charge meanwhile; the summing nodes then stay above -0.2 V
  (settle bench, vsum_min) with no capacitor on them, which keeps the summing node's parasitic
  capacitance, and so the OTA's sampled noise, low.
- INT2: Cs2 0.125 pF, Ci2 0.5 pF, Cd2 0.0625 pF per side, split into halves pre-set in P1 to
  opposite references (p side: refn and refp, n side: refp and refn) and moved in P2 to the
  references that dp/dn select; Cs2 bottom plates sampled from u1 in P1 and shorted together in
  P2 (bootstrapped: no common-mode charge). u2[n+1] = u2[n] + 0.25 u1[n] - 0.125 y FS.
- rst high: differential short across the outputs (hiplet_rstsw), summing nodes tied to vcmi;
  the CMFB keeps running from the phases.
- Sizes of INT1's OTA: tail 26 reference units, top sources 17 units per side (0.65 of the
  tail: the cascodes never starve while the pair slews), sinks 14 units per side; pair W = 40,
  L = 0.5 (near weak inversion). The tail's slew of the 0.55 pC per side and the linear settling
  fit in 450 ns at ss/-40 C/1.62 V with the bias's own current there (ib1 0.76 uA). INT2: tail
  2 units, top sources 3, sinks 2 per side (0.93 uA a sink unit, under the vcmfb_ref replica's
  1.0 uA as in the first cut's 4, 4 and 3: the output common mode follows that density), pair
  W = 16, L = 0.5. INT2 settles about 72 fC a side against INT1's 0.55 pC and its errors are
  first-order shaped by INT1, so it takes the macro's current cut
  (doc/notes/macro-active-current-drawn-cells.md).
- Currents at tt with hiplet_bias (ib 1.04 uA): INT1 29.4 uA (tail 12.3 uA, top sources
  8.1 uA each, bias branches 2 x 0.48 uA), INT2 4.5 to 4.6 times its bias input, about 4.7 uA
  (stab bench's operating point; 6.7 uA at the first cut's 14 units).
  Plan budgets: INT1 18 uA (tail >= 8 uA, >= 6 at ss/-40 C; folding >= 0.6 of the tail),
  INT2 6 uA.

## hiplet_cmpre
    .subckt hiplet_cmpre vdd vss en clk_en ref outp outn cm params: lr=2
- The common-mode preset of one integrator (hiplet_top holds one for INT1 on u1p, u1n, c1 with
  lr = 2 and one for INT2 on u2p, u2n, c2 with lr = 16; ref is vcmfb_ref in both): while
  hold = en AND NOT clk_en is high, from en's rise until the sequencer starts the phases, each
  output is tied to the integrator's CMFB control node (the joined cmc/cmg pins) through a
  current-limited path. The OTA's common mode is then a diode on its own NMOS sinks: it
  settles where they balance the tail and top sources, near vcmfb_ref (0.64 V at tt, 0.69 V at
  ss), the outputs are tied together, and each Cc is held near zero (the outputs end about
  0.1 V below cm). When clk_en rises the path opens before the first phase (the clock
  generator's first phase is a P2 about half a cycle later), and the dynamic CMFB starts from a
  Cc error of about vcmo - vcmfb_ref + 0.1 V (0.1 to 0.35 V over the corners) instead of outputs at vdd over a
  control node near 0 V (about 1.5 V of error on Cc).
- Why: with the phases gated, a biased OTA has no common-mode loop (Cc holds whatever charge
  power-down left), so its outputs stay at vdd; from there the refresh first needs several
  cycles of large-signal slewing, during which each P2 recharge of Cr pulls vcmfb_ref down to
  0.15 to 0.22 V and vcmo up to 0.90 to 0.95 V (doc/notes/int-cm-wake-from-vdd.md).
- The pace: a copy of the bias current (Mr, the vcmfb_ref replica unit at L = lr: 1.0 uA at
  tt for lr = 2, about an eighth for lr = 16), gated by hold and mirrored from vdd into Md, six
  units (W = 0.42, L = 4) of the limiter as a diode from g to cm; each output reaches cm through
  one limiter unit (gate g) and a hiplet_bootsw. The copy is zero until the bias runs, so the
  outputs do not move before vcmi's buffer drives, and it scales with Iu as that buffer's
  current does. A direct tie (the first cut of this block) let the outputs fall from vdd in
  about 0.2 us of en's rise, before the bias ran, and through Ci took vcmi and the summing nodes
  below ground (doc/notes/cmpre-direct-tie-below-ground.md).
- hold = NOR(en_b, clk_en) and hold_b = NAND(en, clk_en_b), one gate each, minimum width,
  L = 0.35 um (powered in power-down, where hold is low, the copy is cut, g is held at vss and
  both switches are off).
- Switches: two hiplet_bootsw, input side on cm (it starts near 0 V in power-down, so the boost
  starts near 0.9 vdd and no device sees more than vdd), output side on the limiters. Held on
  for under 10 us, against a droop of about 0.2 V/ms. At the opening each pair draws charge from
  cm (the boot capacitor's bottom plate is discharged while the switch gate falls), which the
  refresh removes within the reset cycles.
- Current: by design about 2 uA at tt while hold is high (the copy and its mirror; not
  measured alone), none while the phases run; in power-down only the gates' and switches'
  leakage (the pd bench at ff/85 C: i_analog 3.05 nA at 1.98 V, 2.98 nA with the direct tie).
- Sleep bench (v_min, the lowest voltage of vcmi and the summing nodes): 0.0163 V at ss,
  0.0165 V at tt, 0.0075 V at ff (the direct tie: -0.701 V at tt); `signoff sim` of the sleep
  bench, 2026-12-24, INT1 extracted, the other blocks schematic
  (doc/notes/int-cm-wake-from-vdd.md).

## hiplet_top
Wires the leaves, the co-simulated sequencer's kit-cell outputs and the pins
(vdd vss vinp vinn vrefp vrefn clk en, bs valid). Benches .include it; it is not a listed
cell. It holds a hiplet_cmpre for each integrator (a listed leaf cell).

## The logic (rtl/, SystemVerilog on sky130_fd_sc_hd)

hiplet_seq (rtl/hiplet_seq.sv): clk_seq en bias_ok, clk_en int_rst valid. Reset = NOT (en AND
bias_ok), asserted at once, released through a two-flop synchroniser on clk_seq; clk_en rises
on the third rising edge of clk_seq after the release, int_rst falls N_CM = 6 cycles later,
valid rises N_CM + N_VALID = 10 cycles after clk_en. Every output comes from a flip-flop and
reaches clk_seq's rising edge plus at most 5 ns (int_rst falls before p1 rises), timed by the
flow. Co-simulated in hiplet_top; checked by the logic bench (benches/logic/tb_seq.sv).
clk_en also ends the common-mode preset (hiplet_cmpre): its rise opens the preset switches about
half a cycle before the clock generator's first phase.

hiplet_sinc3 (rtl/hiplet_sinc3.sv): clk bs valid, pcm[15:0] pcm_valid; a block of its own on
the supply vdd_dec, which the SoC switches (not part of hiplet_top, outside the macro's
power-down figure). sinc3 / 128 of bs (bit 0/1 as -1/+1), sampled on clk's falling edge (bs
changes up to 100 ns after clk rises); valid low is its reset (asynchronous); pcm is 16-bit two's
complement, full scale +-2^21 of the sinc3 sum to +-2^15, rounded and saturated (all ones
32767, all zeros -32768); pcm_valid is one clk period high every 128 cycles from the 384th
valid bit on, pcm changing on the falling edge. Checked by benches/logic/tb_sinc3.sv.

## Departures from the plan, and why

- Comparator timing: hiplet_comp takes p1 (the gated analog phase) where the plan lists clk,
  so that it evaluates only while the phases run.
- Every switch at a mid-rail node, including the four CMFB refresh switches at vcmo in each
  integrator, is an instance of hiplet_bootsw. They draw charge from vcmo each cycle, so
  hiplet_bias buffers vcmo and vcmi (unity-gain OTAs). The plan's "shared boosted clock for
  constant-level switches" is, for the CMFB's control side, a bootstrapped phase in each
  integrator (hiplet_bootph, two per integrator, referred to vcmo), not one shared clock: the
  integrators keep their pins.
- hiplet_bootsw: the first cut's gate pull-down cascode and the n+ junction of the boosted gate
  node saw up to v(in) + vdd (about 2.1 V and 3.1 V) while the switch was on. The cascode now
  sits in an isolated p-well with its source held at vdd while on (see hiplet_bootsw above);
  the project row bootsw_stress holds every device terminal pair on the boosted nodes within
  vdd while on (met in CI). At the turn-off edge the cascode still carries up to v(in) + Vt for
  under a nanosecond (doc/notes/bootsw-cascode-stress.md).
- Budgets measured above the plan's (the README gives the runs): bias 5.3 to 7.7 uA against
  3 uA (three 1 uA outputs and two reference buffers), INT1 about 29 uA against 18 uA (the
  full-scale step settles within 450 ns at ss/-40 C only with about 9 uA of tail from the bias's
  0.76 uA there, and gm of 75 uS needs more than 8 uA of tail at tt in this kit), INT2 about 4.7 uA against 6 uA, the clock
  generator 4.0 uA with 200 fF bench loads against 3 uA. The macro's active current stays
  under the 50 uA row with every bootstrapped cell as drawn and the sequencer's gates counted
  (the active bench).
- The integrators carry their loop-break pins (summing nodes and CMFB control nodes split in
  two) on the cell itself, joined in hiplet_top, so that the AC benches break the loops on the
  drawn cell's pins.
