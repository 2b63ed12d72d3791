* hiplet_int2: second integrator (INT1's OTA at about a sixth of its current, bipolar DAC); see blocks/README.md.
.subckt hiplet_int2 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
+ sp sn gp gn cmc cmg

* ================= OTA bias (as hiplet_int1) =================
* ib diode: W/L = 1/8, its Vgs is the NMOS cascode bias (folding nodes near 0.2 V)
XMI ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two ib-diode copies in series: about 0.47 uA into the PMOS reference diode
XMM1a pb ib m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM1b m1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS reference diode, unit W=2 L=2 (the same unit as every PMOS current source)
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two ib-diode copies in series: about 0.47 uA into the PMOS cascode bias diode
XMM2a pbc ib m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMM2b m2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias diode, W/L = 1/19: about 0.3 V of drain-source voltage for the top sources
XMPCD pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ================= OTA core =================
* tail: 2 reference units (0.93 uA); INT2 settles 0.25 u1 + 0.125 FS, about 72 fC a side against
* INT1's 0.55 pC, so its slew (the whole tail into one side: about 80 ns at tt, 0.1 us at
* ss/-40 C) and linear settling leave most of P2, and INT2's error is first-order shaped by
* INT1 in the band; each unit is about 0.47 uA of the macro's supply
XMT1 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, n-well tied to ts; W/L = 32 in weak inversion: gm about 8 uS at 0.47 uA
XMP1 fp gp ts ts sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 fn gn ts ts sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top current sources: 3 reference units each (1.4 uA, above the tail: the cascodes keep 0.47 uA
* while the whole tail slews into one side)
XMSp1 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp2 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSp3 ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn1 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn2 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn3 an pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS cascodes W/L = 3.3 (hiplet_int1's current density at 1.9 uA; at 1.4 uA their Vsg is a
* little lower, which only adds headroom)
XMPC1 outp pbc ap vdd sky130_fd_pr__pfet_01v8 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
XMPC2 outn pbc an vdd sky130_fd_pr__pfet_01v8 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
* NMOS cascodes W/L = 6.6 (hiplet_int1's density at 1.9 uA, as the PMOS ones), folding nodes ~0.2 V
XMNC1 outp ib fp vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 ad=1.91 as=1.91 pd=13.78 ps=13.78
XMNC2 outn ib fn vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 ad=1.91 as=1.91 pd=13.78 ps=13.78
* NMOS folding sinks, CMFB-controlled: 2 units of the vcmfb_ref replica (W=2 L=2, 1.0 uA) per
* side for 0.47 + 1.40 = 1.86 uA, 0.93 uA a unit, the density of the first cut's 3 units at
* 2.8 uA. The output common mode follows the control node's offset from vcmfb_ref, which this
* density sets: at 1.05 uA a unit (tail 3 units) the common mode at valid rose by 6 to 9 mV
* (doc/notes/macro-active-current-drawn-cells.md)
XMKp1 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKp2 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn1 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn2 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ================= dynamic switched-capacitor CMFB =================
* Cc 62.5 fF per side (5.44 um square): about 0.6 of the two sinks' gate capacitance (INT1: 0.4)
XCcp cmc outp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCcn cmc outn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* bottom-plate parasitics of Cc (15 %)
Cccpb outp vss 9.4f
Cccnb outn vss 9.4f
* Cr 62.5 fF per side (5.44 um square) = Cc, as in INT1 (faster common-mode convergence);
* bottom-plate parasitics 15 % on the output-side plates
XCrp crpc crpo sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCrn crnc crno sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Ccrpb crpo vss 9.4f
Ccrnb crno vss 9.4f
* P1: Cr across Cc (output side bootstrapped, control side small NMOS on the bootstrapped phase
* p1bt, as in hiplet_int1: the control level is INT1's)
XSRpo vdd vss p1 p1_b outp crpo hiplet_bootsw
XSRno vdd vss p1 p1_b outn crno hiplet_bootsw
XMRpc crpc p1bt cmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRnc crnc p1bt cmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* P2: Cr between vcmo (bootstrapped) and vcmfb_ref (small NMOS on p2bt)
XSRpv vdd vss p2 p2_b vcmo crpo hiplet_bootsw
XSRnv vdd vss p2 p2_b vcmo crno hiplet_bootsw
XMRpr crpc p2bt vcmfb_ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRnr crnc p2bt vcmfb_ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the bootstrapped phases of those switches (about vcmo + 0.8 vdd while high), on the early
* phases so that the control side of Cr opens first (hiplet_int1)
XBP1 vdd vss p1e p1e_b p2e vcmo p1bt hiplet_bootph
XBP2 vdd vss p2e p2e_b p1e vcmo p2bt hiplet_bootph

* ================= integrator input: Cs2 =================
* u1 sampled in P1 on the bottom plates (mid-rail: bootstrapped)
XSIp vdd vss p1 p1_b inp bp hiplet_bootsw
XSIn vdd vss p1 p1_b inn bn hiplet_bootsw
* bottom plates shorted together in P2 (charge Cs2 u1, no common-mode charge; bootstrapped)
XSSH vdd vss p2 p2_b bp bn hiplet_bootsw
* Cs2 0.125 pF (7.76 um square), bottom plates bp/bn on the driven side
XCsp tp bp sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCsn tn bn sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
Ccspb bp vss 19f
Ccsnb bn vss 19f

* ================= DAC: Cd2 = two 31.25 fF halves per side =================
* halves: p side dap (pre-set to refn) and dbp (pre-set to refp); n side dan (refp), dbn (refn)
XCdap tp dap sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCdbp tp dbp sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCdan tn dan sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCdbn tn dbn sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Ccdapb dap vss 4.7f
Ccdbpb dbp vss 4.7f
Ccdanb dan vss 4.7f
Ccdbnb dbn vss 4.7f
* switches at refn (0.45 V): NMOS, minimum width (31 fF each, settled in a few ns);
* at refp (1.35 V): PMOS W = 1 (Vsg - |Vt| about 0.2 V at ss)
* p side, pre-set in P1: dap to refn, dbp to refp
XMDa1 dap p1 refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDb1 dbp p1_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p side in P2: both halves to refp when dp, to refn when dn
XMDa2 dap dp_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDa3 dap dn refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDb2 dbp dp_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDb3 dbp dn refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* n side, pre-set in P1: dan to refp, dbn to refn
XMDc1 dan p1_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd1 dbn p1 refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* n side in P2: both halves to refn when dp, to refp when dn
XMDc2 dan dp refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDc3 dan dn_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd2 dbn dp refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDd3 dbn dn_b refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ================= top plates and integrating capacitors =================
* top plates (Cs2 and both DAC halves) to vcmi on p1e (opens first), NMOS at 0.27 V
XMT1p tp p1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1n tn p1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* top plates to the summing nodes on p2e (NMOS near 0.27 V, inside the loop: W = 1)
XMT2p tp p2e sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2n tn p2e sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ci2 = 4 units of Cs2 (0.5 pF, exact ratio 0.25): top plates on the summing nodes
XCip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCip3 sp outp sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCip4 sp outp sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCin2 sn outn sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCin3 sn outn sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XCin4 sn outn sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
Ccipb outp vss 75f
Ccinb outn vss 75f

* ================= reset =================
XMRSp sp rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSn sn rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRS vdd vss rst rst_b p1 p1_b p2 p2_b outp outn hiplet_rstsw

* ================= estimated wire loads =================
Cwsp sp vss 3f
Cwsn sn vss 3f
Cwgp gp vss 1f
Cwgn gn vss 1f
Cwop outp vss 5f
Cwon outn vss 5f
Cwcm cmc vss 2f
Cwcg cmg vss 1f
* the bootstrapped phases: the wire to the switches and the cell's own (the drawn first
* integrator extracts 14.9 and 19.4 fF on these nets, about 6 fF of it inside hiplet_bootph)
Cwb1 p1bt vss 15f
Cwb2 p2bt vss 15f
Cwbp bp vss 3f
Cwbn bn vss 3f
Cwtp tp vss 3f
Cwtn tn vss 3f
.ends hiplet_int2
