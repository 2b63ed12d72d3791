* Shared body of the integrators' AC benches (stab.sp, noise.sp): INT1 loaded by INT2 (its real
* next stage), INT2 by a 20 fF stand-in for the comparator's input, both by their pins, biased by
* hiplet_bias (en high, on the bench's vdd), each integrator on its own supply source; every
* switch static in one phase: P2 (integrating) with ph1 = 0, P1 (holding) with ph1 = 1. The
* loop-break pins are held apart (summing side s against OTA-gate side g, CMFB-capacitor side c
* against sink-gate side) with 0 V / 0 A break-point sources between them, and every floating
* pin gets its DC law through a 1e12 H inductor. The one list of inner nets (gates of the
* bootstrapped switches that are on in a phase, inside a loop or its load) is marked below.
.param ph1=0
* operating point: 1e12 ohm from every node to ground (no figure moves) and the starting values
* below; with a low-noise resize of INT1 (longer sinks) the default start diverged at ss/-40 C/1.62 V
* or found a second solution (doc/notes/bench-noise-op-start.md). 1e12, not 1e14: a shunt of
* 1e-14 S is under ngspice's pivot tolerance (1e-13), and with the CMFB's bootstrapped phases the
* operating point in P2 failed at ff/-40 C and ss/85 C/1.62 V, and the model's gain sweep came back
* off its own loop law at one point (doc/notes/bench-int-ac-shunt-pivot.md)
.options rshunt=1e12
* supplies: one source for each integrator (its current is read), one for the bias
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd0 vdd 0 {vdd}
* the macro's bias, en high through 50 ohm; ammeters (0 V) in the integrators' bias inputs
Ven en0 0 {vdd}
Ren en0 en 50
Xb vdd 0 en ib1 ib2 vcmi vcmo vref bias_ok ibc hiplet_bias
* the bias core's started state given to the operating point (as the startup bench does)
.nodeset v(xb.vgn)=0.55 v(xb.vgp)={vdd-1.0} v(xb.sn)=0
* and the integrators' pins near their working points (outputs at vcmo, summing and gate pins at
* vcmi, sink gates near vcmfb_ref)
.nodeset v(u1p)=0.75 v(u1n)=0.75 v(u2p)=0.75 v(u2n)=0.75 v(s1p)=0.28 v(s1n)=0.28 v(g1p)=0.28
+ v(g1n)=0.28 v(s2p)=0.28 v(s2n)=0.28 v(g2p)=0.28 v(g2n)=0.28 v(c1g)=0.65 v(c2g)=0.65
* ibc loaded by its next stage, the clock generator's diode
XDibc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbok bias_ok 0 5f
Vib1 ib1 ib1i 0
Vib2 ib2 ib2i 0
* references through 50 ohm
Vrp refp0 0 1.35
Rrp refp0 refp 50
Vrn refn0 0 0.45
Rrn refn0 refn 50
* analog input at its 0.9 V common mode through 1 kohm
Vin0 in0 0 0.9
Rinp in0 inp 1k
Rinn in0 inn 1k
* phases, static: ph1 = 1 holds P1 (p1, p1e high), ph1 = 0 holds P2 (p2, p2e high, dp high)
Vp1 p1 0 {ph1*vdd}
Vp1b p1_b 0 {(1-ph1)*vdd}
Vp1e p1e 0 {ph1*vdd}
Vp1eb p1e_b 0 {(1-ph1)*vdd}
Vp2 p2 0 {(1-ph1)*vdd}
Vp2b p2_b 0 {ph1*vdd}
Vp2e p2e 0 {(1-ph1)*vdd}
Vp2eb p2e_b 0 {ph1*vdd}
Vdp dp 0 {(1-ph1)*vdd}
Vdpb dp_b 0 {ph1*vdd}
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Vrst rst 0 0
Vrstb rst_b 0 {vdd}

* the integrators by their pins; loop-break pins apart: summing side s, OTA-gate side g,
* CMFB-capacitor side c (c1c), sink-gate side (c1g)
X1 vdd1 0 inp inn refp refn vcmi vcmo vref ib1i p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u1p u1n s1p s1n g1p g1n c1c c1g hiplet_int1
X2 vdd2 0 u1p u1n refp refn vcmi vcmo vref ib2i p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u2p u2n s2p s2n g2p g2n c2c c2g hiplet_int2
* wire loads between the blocks and the comparator's input stand-in
Cw1p u1p 0 4f
Cw1n u1n 0 4f
Ccmpp u2p 0 20f
Ccmpn u2n 0 20f

* ---- DC laws on pins (1e12 H: a short at DC, open above a few Hz)
E1lp d1lp 0 vol='v(u1p)-v(vcmo)+v(vcmi)'
L1lp d1lp s1p 1e12
E1ln d1ln 0 vol='v(u1n)-v(vcmo)+v(vcmi)'
L1ln d1ln s1n 1e12
E1lc d1lc 0 vol='v(vref)+0.5*(v(u1p)+v(u1n))-v(vcmo)'
L1lc d1lc c1c 1e12
E2lp d2lp 0 vol='v(u2p)-v(vcmo)+v(vcmi)'
L2lp d2lp s2p 1e12
E2ln d2ln 0 vol='v(u2n)-v(vcmo)+v(vcmi)'
L2ln d2ln s2n 1e12
E2lc d2lc 0 vol='v(vref)+0.5*(v(u2p)+v(u2n))-v(vcmo)'
L2lc d2lc c2c 1e12
* ---- inner nets: gates of the bootstrapped switches that are on and inside a loop or its load
* (a boost capacitor has no DC state): in + 0.85 vdd, in the phase that turns each one on.
* INT1: CMFB refresh, output side (P1). INT2: input sampling (P1, INT1's load), CMFB refresh,
* output side (P1), Cs2 bottom-plate short (P2). Both: the bootstrapped phases of the CMFB's
* control-side switches (hiplet_bootph, its ref on vcmo), p1bt in P1 and p2bt in P2.
Eb0 db0 0 vol='ph1*(v(u1p)+0.85*v(vdd))'
Lb0 db0 x1.xsrpo.g 1e12
Eb1 db1 0 vol='ph1*(v(u1n)+0.85*v(vdd))'
Lb1 db1 x1.xsrno.g 1e12
Eb2 db2 0 vol='ph1*(v(u1p)+0.85*v(vdd))'
Lb2 db2 x2.xsip.g 1e12
Eb3 db3 0 vol='ph1*(v(u1n)+0.85*v(vdd))'
Lb3 db3 x2.xsin.g 1e12
Eb4 db4 0 vol='ph1*(v(u2p)+0.85*v(vdd))'
Lb4 db4 x2.xsrpo.g 1e12
Eb5 db5 0 vol='ph1*(v(u2n)+0.85*v(vdd))'
Lb5 db5 x2.xsrno.g 1e12
Eb6 db6 0 vol='(1-ph1)*(v(x2.bp)+0.85*v(vdd))'
Lb6 db6 x2.xssh.g 1e12
Eb7 db7 0 vol='ph1*(v(vcmo)+0.85*v(vdd))'
Lb7 db7 x1.p1bt 1e12
Eb8 db8 0 vol='(1-ph1)*(v(vcmo)+0.85*v(vdd))'
Lb8 db8 x1.p2bt 1e12
Eb9 db9 0 vol='ph1*(v(vcmo)+0.85*v(vdd))'
Lb9 db9 x2.p1bt 1e12
Eb10 db10 0 vol='(1-ph1)*(v(vcmo)+0.85*v(vdd))'
Lb10 db10 x2.p2bt 1e12

* ---- break-point sources (0 V / 0 A at DC)
V1tp g1p s1p dc 0 ac 0
V1tn g1n s1n dc 0 ac 0
I1tp 0 s1p dc 0 ac 0
I1tn 0 s1n dc 0 ac 0
V1tc c1g c1c dc 0 ac 0
I1tc 0 c1c dc 0 ac 0
V2tp g2p s2p dc 0 ac 0
V2tn g2n s2n dc 0 ac 0
I2tp 0 s2p dc 0 ac 0
I2tn 0 s2n dc 0 ac 0
V2tc c2g c2c dc 0 ac 0
I2tc 0 c2c dc 0 ac 0
