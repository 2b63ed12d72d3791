# Hiplet blocks: ports, levels and the contracts between them

One block a file, each a hand-written SPICE subcircuit on sky130_fd_pr__nfet_01v8,
sky130_fd_pr__pfet_01v8, sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__res_high_po, with the
reason for each device's size in a comment beside it. Every MOS carries ad, as, pd and ps;
each MIM capacitor carries its bottom-plate parasitic (about 15% of its value to vss, as an
explicit capacitor) and each block the estimated wire load of its long nets. No ideal
source, switch, delay or amplifier inside a block. No m= on a subcircuit of the project:
repeat the instance.

All digital signals swing 0 to vdd (1.62 to 1.98 V). "x_b" is the complement of x.

## hiplet_clkgen
    .subckt hiplet_clkgen vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
- clk_seq = clk AND en, the first gate: nothing downstream toggles while en is low.
- p1 (clk high) and p2 (clk low) are non-overlapping, gap 5 to 15 ns at every corner; p1e and
  p2e fall 2 to 5 ns before p1 and p2 and rise with them or later. While clk_en is low all
  four phases are low (complements high). Each output drives up to 200 fF with edges
  under 3 ns.

## hiplet_bootsw
    .subckt hiplet_bootsw vdd vss ph ph_b in out
- Constant-Vgs NMOS switch: on while ph is high (gate about in + vdd), off while ph is low.
  Ron at most 3 kohm for in from 0.3 to 1.4 V at ss, -40 C, 1.62 V. Every gate-channel and
  junction voltage stays within vdd. Used for every switch at a mid-rail node: the input
  sampling, integrator outputs, INT2's input, the CMFB refresh at the output side and VCMO,
  and the reset shorts.

## hiplet_comp
    .subckt hiplet_comp vdd vss inp inn p1 p2 out_en y dp dp_b dn dn_b bs
- StrongARM latch, NMOS input (common mode about 0.75 V, each side 0.4 to 1.1 V),
  evaluating while p1 is high and resetting while it is low; a NAND SR latch holds y.
- y = 1 when v(inp) > v(inn), stable from early in P1 through the whole of P2.
- DAC selects, timed by p2: dp = y AND p2, dn = (NOT y) AND p2, with complements; each
  drives up to 100 fF.
- bs = y AND out_en, buffered to drive 50 fF (a kit inverter in the benches).

## hiplet_bias
    .subckt hiplet_bias vdd vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok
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

## hiplet_int1 and hiplet_int2
    .subckt hiplet_int1 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
    +  p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
  (hiplet_int2: the same ports.)
- Fully differential folded-cascode OTA, PMOS input pair in its own n-well tied to its
  common source, NMOS folding; dynamic switched-capacitor CMFB (Cc, refresh Cr >= Cc/2)
  referred to vcmo and vcmfb_ref; bottom-plate sampling with early phases.
- INT1: Cs1 0.6 pF, Ci1 2.4 pF per side. u1 = v(outp) - v(outn), x = v(inp) - v(inn),
  y = +1 when dp is high in P2 and -1 when dn is: u1[n+1] = u1[n] + 0.25 (x - y FS),
  FS = v(refp) - v(refn) = 0.9 V. In P1 the Cs1 bottom plates sample inp/inn; in P2 they go
  to refp/refn (p side to refp when dp, to refn when dn; n side the other way).
- INT2: Cs2 0.125 pF, Ci2 0.5 pF, Cd2 0.0625 pF per side, split into halves pre-set in P1 to
  opposite references and moved in P2 to the references that dp/dn select; Cs2 bottom plates
  shorted in P2. u2[n+1] = u2[n] + 0.25 u1[n] - 0.125 y FS.
- rst high: differential short across the outputs, OTA inputs tied to vcmi; the CMFB keeps
  running from the phases. With ib at zero (power-down) the block draws no current.
- Budgets at typical: INT1 18 uA (tail >= 8 uA, >= 6 at ss/-40 C; folding branches >= 0.6 of
  the tail); INT2 6 uA.

## hiplet_top
Wires the leaves, the co-simulated sequencer's kit-cell outputs and the pins
(vdd vss vinp vinn vrefp vrefn clk en, bs valid). Benches .include it; it is not a listed
cell.

## Departures from the plan, and why

- Comparator timing: hiplet_comp takes p1 (the gated analog phase) where the plan lists clk,
  so that it evaluates only while the phases run.
- No boosted clocks: every switch at a mid-rail node, including the four CMFB refresh
  switches at vcmo in each integrator, is an instance of hiplet_bootsw. They draw charge from
  vcmo each cycle, so hiplet_bias buffers vcmo and vcmi (unity-gain OTAs).
- hiplet_bootsw: every gate-to-channel voltage stays within vdd, but the gate pull-down
  cascode's drain-to-source and the n+ junction of the boosted gate node see up to
  v(in) + vdd (about 2.1 V and 3.1 V) while the switch is on, with no current through them.
  Keeping them within vdd would need an isolated well; listed in signoff/pending
  (bootsw_stress).
- Budgets measured above the plan's (the README gives the runs): bias 5.3 to 7.7 uA against
  3 uA (three 1 uA outputs and two reference buffers), INT1 about 21 uA against 18 uA (gm of
  75 uS needs more than 8 uA of tail in this kit), INT2 about 6.6 uA against 6 uA, the clock
  generator 4.0 uA with 200 fF bench loads against 3 uA. The macro's active current stays
  under the 50 uA row.
- The integrators' files hold a `hiplet_intN_core` subcircuit with the summing-node and
  CMFB-control nets split into two pins each, so that the gain and stab benches can break
  the loops; `hiplet_intN` joins them. An extracted integrator will have no such core: the
  AC benches need another loop-breaking point before the layout step.
