* hiplet_bootph: bootstrapped phase for the CMFB's control-side switches; see blocks/README.md.
.subckt hiplet_bootph vdd vss ph ph_b pc ref out
* boot capacitor 7x7 um MIM, ~100 fF, as hiplet_bootsw's: about 4x the out node (the gates of two
* 0.84/0.15 switches, this cell's own gates and junctions and the wire to the switches, 15 to 19 fF
* of wiring in the drawn first integrator), so out sits near ref + 0.85 vdd while ph is high: 2.07
* to 2.12 V at ss/-40 C/1.62 V, 2.35 to 2.39 V at ff/85 C/1.98 V (2.46 V at the turn-on's
* overshoot), where the switches' gate is 1.80 V at most over their channel in the whole
* modulator and 1.85 V over the control level (within vdd)
XCb ct cb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* (no bottom-plate or wire capacitors here: the cell is drawn inside hiplet_int1, and its
* extraction supplies them)
* top-plate precharge: PMOS from vdd to ct, gate at out (on while out is low); minimum width, it
* tops up the charge given to out in one on phase; L = 0.35 um against leakage
XMct ct out vdd ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bottom-plate discharge to vss on pc, the other phase (its early phase in the integrators: high
* inside ph's low time, 5 to 20 ns from each of ph's edges), not on ph_b: on ph_b it still
* conducted while ph rose and Min
* connected cb to ref, and the cell took about 70 fC a cycle from ref instead of 37 fC (a
* stand-alone run at ss and ff). 0.84 um for a fast discharge of ~115 fF
XMcb cb pc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* (in power-down both main phases are low and Mcb is off: cb rests 30 to 60 mV above vss, where
* the off-state leakages of Mcb, Min, Mxk and Mxb balance at 85 C)
* ct-to-out PMOS, gate at x; n-well at ct; L = 0.35 um against its Vgs = 0 leakage from ct (vdd)
* to out (vss) while off; W = 1 um to charge out in about 1 ns
XMtg out x ct ct sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cb-to-ref NMOS, gate at out: lifts the bottom plate onto ref (vcmo) while ph is high; this is
* the only charge the cell takes from ref (about 37 fC a cycle: cb's own parasitic, Cb in series
* with out, and the rest of the turn-on)
XMin ref out cb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* x pull-up to vdd while ph is low (keeps Mtg off); minimum width, L = 0.35 um
XMxu x ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* x to cb: Mxk (gate ph) starts the turn-on while cb is still low; Mxb (gate out) passes cb fully
* once out is high, so Mtg's gate-to-channel voltage stays at vdd. L = 0.35 um: they hold vdd
* across them while ph is low
XMxk x ph cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMxb x out cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* out pull-down while ph is low: cascode Mgc (gate vdd) over Mgd, as in hiplet_bootsw. While ph
* is high, Mgu holds Mgc's source gm at vdd, so Mgc's drain-to-source is out - vdd; Mgc sits in an
* isolated p-well (deep n-well on vdd) tied to gm. Minimum width: they discharge ~25 fF in a few ns
XMgc out vdd gm gm sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgd gm ph_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm pull-up while ph is high; minimum width; L = 0.35 um, it holds vdd while ph is low
XMgu gm ph_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hiplet_bootph
