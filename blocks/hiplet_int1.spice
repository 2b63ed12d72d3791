* hiplet_int1: first integrator (folded-cascode OTA, dynamic SC CMFB, bottom-plate integrator); see blocks/README.md.
.subckt hiplet_int1 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
+ sp sn gp gn cmc cmg

* ================= OTA bias =================
* ib diode: W/L = 1/8 (its Vgs 0.78 ff .. 0.87 ss), fed through Rup from the ib pin; the pin,
* Vgs + ib Rup, is the NMOS cascodes' gate
XMI ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Rup 140 kohm (seven 20 kohm segments, the degeneration's unit): lifts the cascode gates, and with
* them the folding nodes, by ib Rup, 0.14 V at tt, the drop across the sinks' degeneration (both are
* ib times a res_high_po, so they track over the corners); folding nodes about 0.34 V
XRup1 ib rup1 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup2 rup1 rup2 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup3 rup2 rup3 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup4 rup3 rup4 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup5 rup4 rup5 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup6 rup5 rup6 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup7 rup6 ibd vss sky130_fd_pr__res_high_po w=0.35 l=19
* two ib-diode copies in series: about 0.46 ib into the PMOS reference diode
XMM1a pb ibd m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM1b m1 ibd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS reference diode: the unit of every PMOS current source (L = 2: matching, output resistance)
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two ib-diode copies in series: about 0.46 ib into the PMOS cascode bias diode
XMM2a pbc ibd m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM2b m2 ibd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias diode, W/L = 1/19: about 0.3 V of drain-source voltage for the top sources
XMPCD pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ================= OTA core =================
* tail: 24 reference units (11 uA at tt, 8.4 uA with ib 0.76 uA at ss/-40 C): slew of the
* 0.55 pC per side within 450 ns at ss/-40 C with the bias's own current (repeated units: W bins;
* 26 before, cut with two top-source units a side and one sink unit a side for the macro's
* current margin: settle_int1 373 ns with 26, 389 ns with 24 on the extracted cell)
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
* input pair, n-well tied to the common source ts (headroom at ss/-40 C); W/L = 80 near weak
* inversion for the most gm per current; area 20 um2 each (flicker)
XMP1 fp gp ts ts sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 fn gn ts ts sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* top current sources: 16 reference units each (0.67 of the tail: the cascodes never starve
* while the pair slews); 12 + 16 = 28 units of 0.46 ib a side into 13 sink units, 0.99 ib a
* unit, the vcmfb_ref replica's current, as 13 + 17 into 14 units before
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
* PMOS cascodes: W/L = 14 (0.6 uA/um as before), Vsg 0.3 V below the bias diode's; L = 1 for gain
XMPC1 outp pbc ap vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPC2 outn pbc an vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* NMOS cascodes: W/L = 28 (0.28 uA/um), Vgs about 0.62 V: folding nodes about 0.34 V above vss
* (gate at the ib pin, 0.14 V above the ib diode)
XMNC1 outp ib fp vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNC2 outn ib fn vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* NMOS folding sinks, CMFB-controlled: 13 units of the vcmfb_ref replica (W=2 L=2, 1 uA each)
* per side = half the tail + one top source at balance (12 + 16 units of 0.46 ib), their sources
* joined on kp / kn and degenerated by Rk below
XMKp1 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp2 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp3 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp4 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp5 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp6 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp7 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp8 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp9 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp10 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp11 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp12 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp13 fp cmg kp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn1 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn2 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn3 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn4 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn5 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn6 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn7 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn8 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn9 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn10 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn11 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn12 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn13 fn cmg kn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink degeneration Rk, 10.7 kohm a side: two segments in parallel, l = 20.54 um, 21.4 kohm each
* at tt against 19.9 kohm for the l = 19 um segments of the vcmfb_ref replica (one unit over seven
* of them in hiplet_bias, 139 kohm), so that the 13 units a side see 1/13 of the replica's
* resistance: the same 0.14 V at the same current density, 12.9 uA a side at tt. gm Rk is about
* 1.5 (the sinks' own thermal noise fell by 6 in power, their flicker by 16), and Rk adds its
* 4kT/Rk: the sinks' thermal noise power with Rk's is about 0.3 of the plain sinks'. The gate area
* on cmg is unchanged, so Cc still passes 0.7 of the output common mode
XRkp1 kp vss vss sky130_fd_pr__res_high_po w=0.35 l=20.54
XRkp2 kp vss vss sky130_fd_pr__res_high_po w=0.35 l=20.54
XRkn1 kn vss vss sky130_fd_pr__res_high_po w=0.35 l=20.54
XRkn2 kn vss vss sky130_fd_pr__res_high_po w=0.35 l=20.54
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
* control side (cmg level: 0.65 .. 0.83 V with the sinks' degeneration, 0.83 V at ss/-40 C/1.62 V):
* NMOS, W = 4 um, in an isolated p-well (deep n-well on vdd) tied to vcmfb_ref, so no body
* effect: about 13 kohm at 0.85 V and 35 kohm at 0.9 V at ss/-40 C/1.62 V, against 360 kohm and
* 2.3 Mohm with the body at vss (W = 0.42 um there left the common mode at valid 716 mV off at
* ss); the charge each moves in steady state is a few mV on 0.5 pF. hiplet_bias pulls vcmfb_ref,
* and so the p-well, to vss in power-down, so that the p-well cannot lift the control node there
XMRpc crpc p1 cmc vcmfb_ref sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRnc crnc p1 cmc vcmfb_ref sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P2: Cr charged between vcmo (bootstrapped, mid-rail) and vcmfb_ref (NMOS in the same p-well)
XSRpv vdd vss p2 p2_b vcmo crpo hiplet_bootsw
XSRnv vdd vss p2 p2_b vcmo crno hiplet_bootsw
XMRpr crpc p2 vcmfb_ref vcmfb_ref sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRnr crnc p2 vcmfb_ref vcmfb_ref sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
