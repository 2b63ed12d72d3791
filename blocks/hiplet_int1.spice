* hiplet_int1: first integrator of the Hiplet modulator.
* Fully differential folded-cascode OTA (PMOS input pair in its own n-well tied to its common
* source, NMOS folding sinks and cascodes, cascoded PMOS current sources on top) with dynamic
* switched-capacitor common-mode feedback, in a bottom-plate-sampled integrator with early phases.
*   u1[n+1] = u1[n] + 0.25 (x[n] - y[n] FS),  Cs1 = 0.6 pF, Ci1 = 2.4 pF per side.
* Ports: see blocks/README.md.
*
* The circuit is hiplet_int1_core; hiplet_int1 only joins its loop-break pins:
*   sp/gp, sn/gn: summing-node side / OTA-gate side of each input (one net in use),
*   cmc/cmg:      CMFB-capacitor side / NMOS-sink-gate side of the CMFB control node.
* The gain and stab benches instantiate the core with those pins apart to inject test signals.
*
* Currents at tt (ib = 1 uA in from hiplet_bias): tail 8.8 uA, folding branches 5.6 uA each
* (0.63 of the tail), bias branches 2 x 0.47 uA: about 21 uA from vdd. With ib = 0 every mirror is off.
*
* Phases: P1 (p1) samples x on Cs1 (bootstrapped), top plates to vcmi on p1e (opens first);
* P2: top plates to the summing nodes on p2e, bottom plates to refp/refn as dp/dn select
* (p side to refp when dp). CMFB: Cr across Cc in P1 (holding phase, keeps the P2 settling
* load light), Cr recharged between vcmo and vcmfb_ref in P2. Cc also loads the outputs
* differentially, and a capacitor on each summing node limits the P2 kick.
* Reset (rst): bootstrapped short across the outputs, summing nodes tied to vcmi (NMOS).

.subckt hiplet_int1 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
Xc vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
+ sump sumn sump sumn cm cm hiplet_int1_core
.ends hiplet_int1

.subckt hiplet_int1_core vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
+ sp sn gp gn cmc cmg

* ================= OTA bias =================
* ib diode: W/L = 1/8 so that its Vgs (0.78 ff .. 0.87 ss) is the NMOS cascode bias that keeps
* the folding nodes near 0.2 V, above the sinks' saturation voltage; pin stays in 0.4 .. 0.9 V
XMI ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two ib-diode copies in series: about half the current (0.47 uA) into the PMOS reference diode
XMM1a pb ib m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM1b m1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS reference diode, unit W=2 L=2 at 0.47 uA: L = 2 for mirror accuracy and output resistance
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two ib-diode copies in series: about 0.47 uA into the PMOS cascode bias diode
XMM2a pbc ib m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM2b m2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias diode: W/L = 1/19 gives Vsg about 0.3 V above the cascodes' Vsg, which is
* the drain-source voltage left to the top current sources (0.28 V at ss, 0.35 V at ff)
XMPCD pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ================= OTA core =================
* tail: 19 units of the reference diode (8.8 uA; repeated units: the kit's W bins break W
* ratios): slew charge 0.55 pC per side within P2, and 4.4 uA per side for gm >= 75 uS
XMT1 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT13 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT14 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT15 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT16 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT17 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT18 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT19 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, n-well tied to the common source ts (no body effect: headroom at ss/-40 C);
* W/L = 80 puts 4.4 uA near weak inversion: gm about 77 uS at tt (the kit's PMOS slope
* gives at most about 17 uS/uA); area 20 um2 for flicker noise
XMP1 fp gp ts ts sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 fn gn ts ts sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* top current sources: 12 reference units each (5.6 uA = 0.63 of the tail, so the cascodes
* never starve while the pair slews)
XMSp1 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp2 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp3 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp4 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp5 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp6 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp7 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp8 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp9 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp10 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp11 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp12 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn1 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn2 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn3 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn4 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn5 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn6 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn7 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn8 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn9 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn10 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn11 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn12 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS cascodes: W/L = 10 keeps their Vsg 0.3 V below the bias diode's; L = 1 for gain
XMPC1 outp pbc ap vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC2 outn pbc an vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS cascodes: W/L = 20, Vgs about 0.62 V at 5.6 uA: folding nodes about 0.2 V above vss
XMNC1 outp ib fp vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC2 outn ib fn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS folding sinks, CMFB-controlled: 10 units of the vcmfb_ref replica (W=2 L=2, 1 uA each)
* per side = 4.4 uA of the pair + 5.6 uA of the branch at balance; L = 2 for flicker noise
XMKp1 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp2 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp3 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp4 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp5 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp6 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp7 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp8 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp9 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp10 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn1 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn2 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn3 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn4 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn5 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn6 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn7 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn8 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn9 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn10 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ================= dynamic switched-capacitor CMFB =================
* Cc 0.5 pF per side (15.66 um square). Sized as the outputs' differential load too (the control
* node is a virtual ground for differential signals): with the P2 load near 1 pF the output's
* wrong-way excursion at the start of P2 drops from 0.70 V to 0.54 V (differential) and the
* summing nodes' kick shrinks (see the kick limiter below). With the sinks' gate capacitance (about 0.45 pF) it
* passes 0.7 of the output common mode to the control node. Bottom plates on the outputs
XCcp cmc outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCcn cmc outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* bottom-plate parasitics of Cc (15 %)
Cccpb outp vss 75f
Cccnb outn vss 75f
* Cr 0.5 pF per side (15.66 um square) = Cc: the common-mode error shrinks by about 0.55 each
* cycle (Cr = Cc/2 gave 0.73: 29 mV left after 10 cycles from a 0.66 V start). Cr loads the
* outputs only in P1, the holding phase
XCrp crpc crpo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCrn crnc crno sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* bottom-plate parasitics of Cr (15 %), on the output-side plates
Ccrpb crpo vss 75f
Ccrnb crno vss 75f
* P1: Cr across Cc. Output side at mid-rail: bootstrapped switches
XSRpo vdd vss p1 p1_b outp crpo hiplet_bootsw
XSRno vdd vss p1 p1_b outn crno hiplet_bootsw
* control side (0.5 .. 0.7 V): small NMOS, it only moves 0.5 pF by a few mV
XMRpc crpc p1 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRnc crnc p1 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* P2: Cr charged between vcmo (bootstrapped, mid-rail) and vcmfb_ref (small NMOS)
XSRpv vdd vss p2 p2_b vcmo crpo hiplet_bootsw
XSRnv vdd vss p2 p2_b vcmo crno hiplet_bootsw
XMRpr crpc p2 vcmfb_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRnr crnc p2 vcmfb_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ================= integrator =================
* input sampling in P1 (vin 0.45 .. 1.35 V): bootstrapped
XSIp vdd vss p1 p1_b inp bp hiplet_bootsw
XSIn vdd vss p1 p1_b inn bn hiplet_bootsw
* references in P2, bottom plates: p side to refp when dp, to refn when dn; n side the other way.
* refp (1.35 V): PMOS, W = 6 for a few kohm at ss where Vsg - |Vt| is about 0.2 V
XMPRp bp dp_b refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPRn bn dn_b refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* refn (0.45 V): NMOS, Vgs above 1.1 V: W = 2 gives under 1 kohm
XMNRp bp dn refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRn bn dp refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs1 0.6 pF (17.17 um square; top plate tp, bottom plate bp on the driven side)
XCsp tp bp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCsn tn bn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
Ccspb bp vss 90f
Ccsnb bn vss 90f
* top plates to vcmi on p1e (early: opens before the bottom plate), NMOS at 0.27 V
XMT1p tp p1e vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1n tn p1e vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plates to the summing nodes on p2e: NMOS near 0.27 V, W = 2 (inside the loop: its
* resistance with Cs1 stays far above the loop's crossover)
XMT2p tp p2e sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2n tn p2e sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ci1 = 4 units of Cs1 (2.4 pF, exact ratio 0.25): top plates on the summing node,
* bottom plates on the output
XCip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCip3 sp outp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCip4 sp outp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCin2 sn outn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCin3 sn outn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCin4 sn outn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
Ccipb outp vss 360f
Ccinb outn vss 360f
* kick limiter: 0.25 pF (11.03 um square) from each summing node to vss. At the start of P2 the
* bottom plates of Cs1 move by up to 0.9 V; this capacitor holds the summing nodes' dip near
* 0.39 V, above -0.2 V with the OTA input common mode at 0.22 V (input common mode 0.95 V), at
* the price of beta 0.75 -> 0.70 (top plate on the summing node, bottom plate on vss)
XCkp sp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCkn sn vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ================= reset =================
* summing nodes to vcmi (NMOS at 0.27 V, minimum size: static while rst is high)
XMRSp sp rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSn sn rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* differential short across the outputs (mid-rail): bootstrapped
XSRS vdd vss rst rst_b outp outn hiplet_bootsw

* ================= estimated wire loads =================
Cwsp sp vss 4f
Cwsn sn vss 4f
Cwgp gp vss 2f
Cwgn gn vss 2f
Cwop outp vss 8f
Cwon outn vss 8f
Cwcm cmc vss 4f
Cwcg cmg vss 2f
Cwbp bp vss 4f
Cwbn bn vss 4f
Cwtp tp vss 3f
Cwtn tn vss 3f
.ends hiplet_int1_core
