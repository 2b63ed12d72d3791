* gain: DC gain of the integrators' OTAs with their integrator load, loop broken for AC
* INT1 (hiplet_int1_core) loaded by INT2 (hiplet_int2_core, its real next stage), INT2 loaded by
* a 20 fF stand-in for the comparator's input, with every switch static in the on/off state of
* one phase: P2 (integrating) and P1 (holding), chosen by the parameter ph1 (0 or 1).
* The cores are the integrators' own circuits with their loop-break pins held apart here
* (hiplet_int1/hiplet_int2 join them), so the loops can be opened for AC without moving the
* operating point.
*
* Operating point: the integrators' summing nodes and CMFB control nodes have no DC path of
* their own (capacitors). Each gets its DC law through a 1e12 H inductor (a short at DC, open
* above a few Hz): summing node = output - (vcmo - vcmi) (the closed-loop level), CMFB control
* = vcmfb_ref + output common mode - vcmo (the dynamic CMFB's steady state). The gate of each
* bootstrapped switch that is on gets in + 0.85 vdd the same way (its boot capacitor has no DC
* state). These are measurement apparatus of the bench, not parts of the circuit.
*
* Gain: the OTA's differential gain v(out)/v(gate) at 1 Hz, where the DC-law inductors leave
* the loop open and the capacitors are negligible against the OTA's output resistance, driven
* by the differential 0 V sources at the gates (the stab bench's break points). a0_db is INT1's
* OTA, the lower of P2 and P1; a0_int2_db is INT2's.

Vdd vdd 0 {vdd}
.param ph1=0
* references through 50 ohm
Vrp refp0 0 1.35
Rrp refp0 refp 50
Vrn refn0 0 0.45
Rrn refn0 refn 50
* OTA input and output common modes (bench sources through 50 ohm)
Vci vcmi0 0 0.27
Rci vcmi0 vcmi 50
Vco vcmo0 0 0.75
Rco vcmo0 vcmo 50
* vcmfb_ref: replica diode (nfet_01v8 W=2 L=2) fed 1 uA
Iref vdd vref 1u
XMref vref vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias currents, 1 uA each
Iib1 vdd ib1 1u
Iib2 vdd ib2 1u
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

X1 vdd 0 inp inn refp refn vcmi vcmo vref ib1 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u1p u1n s1p s1n g1p g1n c1c c1g hiplet_int1_core
X2 vdd 0 u1p u1n refp refn vcmi vcmo vref ib2 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u2p u2n s2p s2n g2p g2n c2c c2g hiplet_int2_core
* hiplet_int1 and hiplet_int2 themselves, unpowered (every pin at 0 V): their cell files hold the
* cores above, and signoff supplies a cell's file only to a deck that instantiates the cell
Xpark1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hiplet_int1
Xpark2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hiplet_int2
* wire loads between the blocks and the comparator's input stand-in
Cw1p u1p 0 4f
Cw1n u1n 0 4f
Ccmpp u2p 0 20f
Ccmpn u2n 0 20f

* ---- DC laws (1e12 H: a short at DC, open for AC)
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
* ---- bootstrapped switches that are on: gate at in + 0.85 vdd (off ones: their own pull-down)
Eb0 db0 0 vol='ph1*(v(u1p)+0.85*v(vdd))'
Lb0 db0 x1.xsrpo.g 1e12
Eb1 db1 0 vol='ph1*(v(u1n)+0.85*v(vdd))'
Lb1 db1 x1.xsrno.g 1e12
Eb2 db2 0 vol='ph1*(v(inp)+0.85*v(vdd))'
Lb2 db2 x1.xsip.g 1e12
Eb3 db3 0 vol='ph1*(v(inn)+0.85*v(vdd))'
Lb3 db3 x1.xsin.g 1e12
Eb4 db4 0 vol='(1-ph1)*(v(vcmo)+0.85*v(vdd))'
Lb4 db4 x1.xsrpv.g 1e12
Eb5 db5 0 vol='(1-ph1)*(v(vcmo)+0.85*v(vdd))'
Lb5 db5 x1.xsrnv.g 1e12
Eb6 db6 0 vol='ph1*(v(u2p)+0.85*v(vdd))'
Lb6 db6 x2.xsrpo.g 1e12
Eb7 db7 0 vol='ph1*(v(u2n)+0.85*v(vdd))'
Lb7 db7 x2.xsrno.g 1e12
Eb8 db8 0 vol='ph1*(v(u1p)+0.85*v(vdd))'
Lb8 db8 x2.xsip.g 1e12
Eb9 db9 0 vol='ph1*(v(u1n)+0.85*v(vdd))'
Lb9 db9 x2.xsin.g 1e12
Eb10 db10 0 vol='(1-ph1)*(v(vcmo)+0.85*v(vdd))'
Lb10 db10 x2.xsrpv.g 1e12
Eb11 db11 0 vol='(1-ph1)*(v(vcmo)+0.85*v(vdd))'
Lb11 db11 x2.xsrnv.g 1e12
Eb12 db12 0 vol='(1-ph1)*(v(x2.bp)+0.85*v(vdd))'
Lb12 db12 x2.xssh.g 1e12

* ---- Tian injection sources (0 V / 0 A at DC)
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
.control
set num_threads=1
alterparam ph1=0
reset
op
alter @v1tp[acmag]=1
alter @v1tn[acmag]=1
alter @v1tn[acphase]=180
ac lin 1 1 1
let a0_1p2 = db(abs((v(u1p)-v(u1n))/(v(g1p)-v(g1n))))
set a0_1p2 = "$&a0_1p2"
alter @v1tp[acmag]=0
alter @v1tn[acmag]=0
alter @v2tp[acmag]=1
alter @v2tn[acmag]=1
alter @v2tn[acphase]=180
ac lin 1 1 1
let a0_2p2 = db(abs((v(u2p)-v(u2n))/(v(g2p)-v(g2n))))
set a0_2p2 = "$&a0_2p2"
alter @v2tp[acmag]=0
alter @v2tn[acmag]=0
alterparam ph1=1
reset
op
alter @v1tp[acmag]=1
alter @v1tn[acmag]=1
alter @v1tn[acphase]=180
ac lin 1 1 1
let a0_1p1 = db(abs((v(u1p)-v(u1n))/(v(g1p)-v(g1n))))
set a0_1p1 = "$&a0_1p1"
alter @v1tp[acmag]=0
alter @v1tn[acmag]=0
alter @v2tp[acmag]=1
alter @v2tn[acmag]=1
alter @v2tn[acphase]=180
ac lin 1 1 1
let a0_2p1 = db(abs((v(u2p)-v(u2n))/(v(g2p)-v(g2n))))
set a0_2p1 = "$&a0_2p1"
alter @v2tp[acmag]=0
alter @v2tn[acmag]=0
set w1 = $a0_1p2
if $a0_1p1 < $a0_1p2
  set w1 = $a0_1p1
end
set w2 = $a0_2p2
if $a0_2p1 < $a0_2p2
  set w2 = $a0_2p1
end
echo "a0_db = $w1"
echo "a0_int2_db = $w2"
.endc
.end
