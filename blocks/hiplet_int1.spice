* hiplet_int1: first integrator (folded-cascode OTA, dynamic SC CMFB, bottom-plate integrator); see blocks/README.md.
.subckt hiplet_int1 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
+ sp sn gp gn cmc cmg

* ================= OTA bias =================
* ib diode: W/L = 1/8, its Vgs (0.78 ff .. 0.87 ss) is the NMOS cascode bias that keeps the
* folding nodes near 0.2 V; pin stays in 0.4 .. 0.9 V
XMI ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two ib-diode copies in series: about 0.46 ib into the PMOS reference diode
XMM1a pb ib m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM1b m1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS reference diode: the unit of every PMOS current source (L = 2: matching, output resistance)
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two ib-diode copies in series: about 0.46 ib into the PMOS cascode bias diode
XMM2a pbc ib m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM2b m2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias diode, W/L = 1/19: about 0.3 V of drain-source voltage for the top sources
XMPCD pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ================= OTA core =================
* tail: 26 reference units (12 uA at tt, 9.1 uA with ib 0.76 uA at ss/-40 C): slew of the
* 0.55 pC per side within 450 ns at ss/-40 C with the bias's own current (repeated units: W bins)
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
XMT20 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT21 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT22 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT23 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT24 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT25 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT26 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, n-well tied to the common source ts (headroom at ss/-40 C); W/L = 80 near weak
* inversion for the most gm per current; area 20 um2 each (flicker)
XMP1 fp gp ts ts sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 fn gn ts ts sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* top current sources: 17 reference units each (0.65 of the tail: the cascodes never starve
* while the pair slews)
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
XMSp13 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp14 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp15 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp16 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp17 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XMSn13 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn14 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn15 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn16 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn17 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS cascodes: W/L = 14 (0.6 uA/um as before), Vsg 0.3 V below the bias diode's; L = 1 for gain
XMPC1 outp pbc ap vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPC2 outn pbc an vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* NMOS cascodes: W/L = 28 (0.28 uA/um), Vgs about 0.62 V: folding nodes about 0.2 V above vss
XMNC1 outp ib fp vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNC2 outn ib fn vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* NMOS folding sinks, CMFB-controlled: 14 units of the vcmfb_ref replica (W=2 L=2, 1 uA each)
* per side = half the tail + one top source at balance (13 + 8 units of 0.46 ib)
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
XMKp11 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp12 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp13 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp14 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XMKn11 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn12 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn13 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn14 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ================= dynamic switched-capacitor CMFB =================
* Cc 0.5 pF per side (15.66 um square): also the outputs' differential load in P2 (the control
* node is a virtual ground for differential signals), which holds the outputs against the P2
* kick; with the sinks' gate capacitance it passes 0.7 of the output common mode to the control
* node. Bottom plates on the outputs
XCcp cmc outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCcn cmc outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Cr 0.5 pF per side = Cc: the common-mode error shrinks by about 0.55 a cycle (Cr = Cc/2 gave
* 0.73); Cr loads the outputs only in P1, the holding phase
XCrp crpc crpo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCrn crnc crno sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* P1: Cr across Cc. Output side at mid-rail: bootstrapped switches
XSRpo vdd vss p1 p1_b outp crpo hiplet_bootsw
XSRno vdd vss p1 p1_b outn crno hiplet_bootsw
* control side (cmc and vcmfb_ref, 0.6 .. 0.7 V): small NMOS, gates on the bootstrapped phases
* p1bt and p2bt (below), not on p1 and p2: with its gate at vdd this switch has Vgs 0.93 V at
* ss/-40 C/1.62 V against a threshold of 0.95 V at W 0.42 um (body effect at 0.69 V; 100 nA x
* W/L) with a mismatch sigma of 53 mV: weak inversion, about 0.2 Mohm, and Cr's control plate no
* longer joined cmc in P1 on a device a sigma or two high. W 0.84 um: 0.89 V and 25 mV sigma
* (the narrow device's threshold and mismatch both higher), Ron under 9 kohm at a 0.80 V source
* on the bootstrapped phase at ss/-40 C/1.62 V even with the MIM's low corner; its channel and
* overlap charge on the control node stay under 1 fC
XMRpc crpc p1bt cmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRnc crnc p1bt cmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* P2: Cr charged between vcmo (bootstrapped, mid-rail) and vcmfb_ref (small NMOS on p2bt)
XSRpv vdd vss p2 p2_b vcmo crpo hiplet_bootsw
XSRnv vdd vss p2 p2_b vcmo crno hiplet_bootsw
XMRpr crpc p2bt vcmfb_ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRnr crnc p2bt vcmfb_ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the bootstrapped phases of those four switches: vss while the phase is low, about vcmo + 0.8 vdd
* while it is high (2.07 to 2.11 V at ss/-40 C/1.62 V: Vgs 1.38 to 1.42 V at the control
* level; 2.35 to 2.39 V at ff/85 C/1.98 V: 1.74 to 1.78 V over vcmfb_ref there, 1.85 V at the
* turn-on's overshoot, within vdd). Referred to vcmo, a buffered node, not
* to the control node: each cycle they take their boot charge from vcmo, none from cmc. Driven
* by the early phases, so that the control side of Cr opens before its output side (a
* hiplet_bootsw on the main phase) at the end of P1 and of P2: the control plate, the side with
* the small parasitic, freezes Cr's charge, and what the output-side switch injects as it opens
* moves both plates together (on the main phases the control side opened about 1 ns after the
* output side, and the common mode sat 20 to 50 mV under vcmo). Their fourth input (pc, which discharges
* the boot capacitor's bottom plate) is the other early phase: no load of theirs lands on p1 or
* p2, whose edges against p1_b and p2_b set the turn-off of every hiplet_bootsw
XBP1 vdd vss p1e p1e_b p2e vcmo p1bt hiplet_bootph
XBP2 vdd vss p2e p2e_b p1e vcmo p2bt hiplet_bootph

* ================= integrator =================
* input sampling in P1 (vin 0.45 .. 1.35 V): bootstrapped
XSIp vdd vss p1 p1_b inp bp hiplet_bootsw
XSIn vdd vss p1 p1_b inn bn hiplet_bootsw
* references in P2, through the kick resistors below: p side to refp when dp, to refn when dn;
* n side the other way. refp (1.35 V): PMOS, W = 6 for a few kohm at ss (Vsg - |Vt| about 0.2 V)
XMPRp brp dp_b refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPRn brn dn_b refp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* refn (0.45 V): NMOS, Vgs above 1.1 V: W = 2 gives under 1 kohm
XMNRp brp dn refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRn brn dp refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick resistors, 20 kohm (18 ff .. 23 ss) between each bottom plate and its reference switches:
* the bottom plate moves by up to 0.95 V at the start of P2 in about 10 ns instead of 1, so the
* OTA takes part of the charge while it moves: the summing node dips to -0.16 V at ss/-40 C/1.98 V
* (0.25 pF kick capacitors on the summing nodes gave -0.21 V and more noise); 12 ns (R Cs) in the loop
XRBp bp brp vss sky130_fd_pr__res_high_po w=0.35 l=19
XRBn bn brn vss sky130_fd_pr__res_high_po w=0.35 l=19
* Cs1 0.6 pF (17.17 um square; top plate tp, bottom plate bp on the driven side)
XCsp tp bp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCsn tn bn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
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

* ================= reset =================
* summing nodes to vcmi (NMOS at 0.27 V, minimum size: static while rst is high)
XMRSp sp rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSn sn rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* differential short across the outputs (hiplet_rstsw)
XRS vdd vss rst rst_b p1 p1_b p2 p2_b outp outn hiplet_rstsw

.ends hiplet_int1
