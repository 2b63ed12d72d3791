* hiplet_bootsw: constant-Vgs bootstrapped NMOS switch; see blocks/README.md.
.subckt hiplet_bootsw vdd vss ph ph_b in out
* main switch: W for Ron <= 3 kohm at ss/-40 C/1.62 V with in = 1.4 V (body effect ~0.35 V);
* L = 0.18 (slightly above minimum) to cut off-state leakage at ff/85 C
XMsw in g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boot capacitor 7x7 um MIM, ~100 fF: about 6x the gate-node capacitance (Cg ~ 15 fF),
* so g - in ~ 0.9 vdd; kept small since its bottom plate is charged from in each cycle
XCb ct cb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* (no bottom-plate or wire capacitors here: the cell is drawn, and its extraction supplies them)
* top-plate precharge: PMOS from vdd to ct, gate at g (on while g is low, off while g = ct);
* minimum width: it only tops up the charge lost to the gate node in one off phase (~0.5 us).
* L = 0.35 um: while the switch is held on (reset shorts stay on for tens of us) it is the
* boot capacitor's leakage path, and at L = 0.15 um it let g droop 0.35 V in 48 us at ff/85 C
XMct ct g vdd ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bottom-plate discharge to vss while off; 0.84 um for a fast discharge of ~115 fF
XMcb cb ph_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ct-to-gate PMOS, gate at x; n-well at ct; L = 0.35 um to cut its Vgs = 0 leakage
* from ct (vdd) to g (vss) while off; W = 1 um to charge g in ~1 ns
XMtg g x ct ct sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cb-to-in NMOS, gate at g: lifts the bottom plate onto in while on (carries the boot charge)
XMin in g cb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* x pull-up to vdd while off (keeps Mtg off); minimum width, L = 0.35 um so that it does not
* leak into in while the switch is on
XMxu x ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* x to cb: Mxk (gate ph) starts the turn-on while cb is still low; Mxb (gate g) passes cb fully
* once g is high, so Mtg's gate-to-channel voltage stays at vdd. L = 0.35 um: they hold vdd
* across them while off (leakage path x -> cb -> vss)
XMxk x ph cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMxb x g cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate pull-down while off: cascode Mgc (gate vdd) over Mgd. While on, Mgu holds Mgc's source gm
* at vdd, so Mgc's drain-to-source is g - vdd (about v(in) - 0.1 vdd, not v(in) + Vt); Mgc sits
* in an isolated p-well (deep n-well on vdd) tied to gm, so the n+ junction on g sees the same
* and not g to the substrate. Minimum width: they only discharge ~20 fF in a few ns
XMgc g vdd gm gm sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgd gm ph_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm pull-up while on; minimum width (it charges a few fF); L = 0.35 um, it holds vdd while off
XMgu gm ph_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hiplet_bootsw
