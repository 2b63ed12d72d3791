* hiplet_clkgen: root clock gate, clk_en retiming, non-overlapping and early phases, drivers; see blocks/README.md.
.subckt hiplet_clkgen vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ibc
* ---- bias of the starved delay paths: diode for ibc (2 Iu from hiplet_bias, 0.5 uA at tt)
XBd     ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ibc diode; its copies below carry ibc each

* ---- root gate ck_n = NAND(clk, en); en on the bottom NMOS, so with en low the stack node
* is not pumped by clk. clk_i = NOT ck_n drives the P1 request; clk_seq through three
* inverters (two more gate delays of hold margin for the latch that samples clk_en).
XR1pa   ck_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ root gate, minimum NAND2 (the pin sees about 2 fF)
XR1pb   ck_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ root gate, minimum NAND2 (the pin sees about 2 fF)
XR1na   ck_n clk R1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ root gate, minimum NAND2 (the pin sees about 2 fF)
XR1nb   R1_s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ root gate, minimum NAND2 (the pin sees about 2 fF)
XR2p    clk_i ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ internal clock for the P1 request, minimum
XR2n    clk_i ck_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ internal clock for the P1 request, minimum
XR3p    cs1 ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ clk_seq path, minimum
XR3n    cs1 ck_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clk_seq path, minimum
XR4p    cs2 cs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clk_seq path, taper
XR4n    cs2 cs1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clk_seq path, taper
XR5p    clk_seq cs2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clk_seq driver for the sequencer clock pins, about 20 fF in < 1 ns
XR5n    clk_seq cs2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ clk_seq driver for the sequencer clock pins, about 20 fF in < 1 ns

* ---- clk_en retiming: NAND D latch, transparent while ck_n is high (clk low)
XL1p    cen_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch data complement, minimum
XL1n    cen_b clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ latch data complement, minimum
XL2pa   ls_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch set gate, minimum NAND2
XL2pb   ls_b ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch set gate, minimum NAND2
XL2na   ls_b clk_en L2_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch set gate, minimum NAND2
XL2nb   L2_s ck_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch set gate, minimum NAND2
XL3pa   lr_b cen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch reset gate, minimum NAND2
XL3pb   lr_b ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch reset gate, minimum NAND2
XL3na   lr_b cen_b L3_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch reset gate, minimum NAND2
XL3nb   L3_s ck_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch reset gate, minimum NAND2
XL4pa   en_l ls_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL4pb   en_l en_lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL4na   en_l ls_b L4_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL4nb   L4_s en_lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL5pa   en_lb lr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL5pb   en_lb en_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL5na   en_lb lr_b L5_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
XL5nb   L5_s en_l vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch NAND, minimum
* g2 = en AND en_l AND clk_en: the P2 enable
XL6pa   g2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P2 enable NAND3, minimum
XL6pb   g2_b en_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P2 enable NAND3, minimum
XL6pc   g2_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P2 enable NAND3, minimum
XL6na   g2_b en L6_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 enable NAND3, minimum
XL6nb   L6_s1 en_l L6_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 enable NAND3, minimum
XL6nc   L6_s2 clk_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 enable NAND3, minimum
XL7p    g2 g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ P2 enable, minimum
XL7n    g2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ P2 enable, minimum

* ==== phase 1
* x1 = NAND3(request, enable, NOT p2): low while phase 1 is to be on
XX1pa   x1 clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cross-coupled non-overlap NAND3, minimum
XX1pb   x1 en_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cross-coupled non-overlap NAND3, minimum
XX1pc   x1 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cross-coupled non-overlap NAND3, minimum
XX1na   x1 clk_i X1_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled non-overlap NAND3, minimum
XX1nb   X1_s1 en_l X1_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled non-overlap NAND3, minimum
XX1nc   X1_s2 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled non-overlap NAND3, minimum
* cell A: x falls -> a1 rises (fast) -> a2 falls through the long NMOS into CA (timed) -> q rises
XA1ap   a11 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay cell A input inverter, minimum
XA1an   a11 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A input inverter, minimum
XA1bp   a12 a11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: fast PMOS recharge of CA on the turn-off edge
XA1bn   a12 a11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A: long NMOS, timed discharge (sets most of the 5-15 ns gap)
XCA1 vss a12 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ delay cell A capacitor: nfet gate, about 20 fF (tracks the oxide, unlike a MIM)
XA1sw   a12 a11 a1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A: switch of the starved path, on with the long NMOS
XA1c1   a1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA1c2   a1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA1c3   a1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA1c4   a1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA1c5   a1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA1c6   a1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA1cp   q1 a12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay cell A output, minimum (slow input: small short-circuit current)
XA1cn   q1 a12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A output, minimum (slow input: small short-circuit current)
* cell E: q falls -> e1 rises (fast) -> r falls through the long NMOS into CE (timed)
XE1ap   e11 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay cell E input inverter, PMOS 0.42 um: its pfet-limited rise offsets part of the long NMOS spread across corners
XE1an   e11 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell E input inverter, PMOS 0.42 um: its pfet-limited rise offsets part of the long NMOS spread across corners
XE1bp   r1 e11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: fast PMOS charge of CE on the turn-on edge
XE1bn   r1 e11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell E: long NMOS, timed discharge (early time 2-5 ns)
XCE1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ delay cell E capacitor: nfet gate, about 11 fF (tracks the oxide, unlike a MIM)
XE1sw   r1 e11 e1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell E: switch of the starved path, on with the long NMOS
XE1c1   e1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE1c2   e1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE1c3   e1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE1c4   e1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE1c5   e1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE1c6   e1s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
* output NANDs: m = NAND(r, vdd) for p1 (r on the top NMOS), me = NAND(q, r) for p1e
XM1pa   m1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XM1pb   m1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XM1na   m1 r1 M1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XM1nb   M1_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XN1pa   me1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
XN1pb   me1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
XN1na   me1 q1 N1_s vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
XN1nb   N1_s r1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
* drivers for p1 (3 inverters) and p1_b (2 inverters), 200 fF each
XD1ap   m1i m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ driver pre-stage, minimum
XD1an   m1i m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver pre-stage, minimum
XD1bp   m1j m1i vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ driver taper (fan-out about 3)
XD1bn   m1j m1i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ driver taper (fan-out about 3)
XD1cp   p1 m1j vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD1cn   p1 m1j vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD1dp   m1k m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ complement taper (fan-out about 3)
XD1dn   m1k m1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ complement taper (fan-out about 3)
XD1ep   p1_b m1k vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ complement output driver, as the true one
XD1en   p1_b m1k vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ complement output driver, as the true one
* drivers for p1e (3 inverters) and p1e_b (2 inverters), 200 fF each
XD1eap  me1i me1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ driver pre-stage, minimum
XD1ean  me1i me1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver pre-stage, minimum
XD1ebp  me1j me1i vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ driver taper (fan-out about 3)
XD1ebn  me1j me1i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ driver taper (fan-out about 3)
XD1ecp  p1e me1j vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD1ecn  p1e me1j vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD1edp  me1k me1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ complement taper (fan-out about 3)
XD1edn  me1k me1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ complement taper (fan-out about 3)
XD1eep  p1e_b me1k vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ complement output driver, as the true one
XD1een  p1e_b me1k vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ complement output driver, as the true one
* feedback f1 = NOT p1 (high while p1 is low), sensed at the driven output
XF1p    f1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ feedback inverter, minimum (adds 2 fF to the output)
XF1n    f1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback inverter, minimum (adds 2 fF to the output)
* dummy of the feedback inverter on p1e: the same load, so p1e does not rise ahead of p1
XG1p    fd1 p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ dummy load, as the feedback inverter
XG1n    fd1 p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ dummy load, as the feedback inverter

* ==== phase 2
* x2 = NAND3(request, enable, NOT p1): low while phase 2 is to be on
XX2pa   x2 ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cross-coupled non-overlap NAND3, minimum
XX2pb   x2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cross-coupled non-overlap NAND3, minimum
XX2pc   x2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cross-coupled non-overlap NAND3, minimum
XX2na   x2 ck_n X2_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled non-overlap NAND3, minimum
XX2nb   X2_s1 g2 X2_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled non-overlap NAND3, minimum
XX2nc   X2_s2 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled non-overlap NAND3, minimum
* cell A: x falls -> a1 rises (fast) -> a2 falls through the long NMOS into CA (timed) -> q rises
XA2ap   a21 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay cell A input inverter, minimum
XA2an   a21 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A input inverter, minimum
XA2bp   a22 a21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: fast PMOS recharge of CA on the turn-off edge
XA2bn   a22 a21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A: long NMOS, timed discharge (sets most of the 5-15 ns gap)
XCA2 vss a22 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ delay cell A capacitor: nfet gate, about 20 fF (tracks the oxide, unlike a MIM)
XA2sw   a22 a21 a2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A: switch of the starved path, on with the long NMOS
XA2c1   a2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA2c2   a2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA2c3   a2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA2c4   a2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA2c5   a2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA2c6   a2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell A: starved path, a copy of the ibc diode (as in cell E)
XA2cp   q2 a22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay cell A output, minimum (slow input: small short-circuit current)
XA2cn   q2 a22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell A output, minimum (slow input: small short-circuit current)
* cell E: q falls -> e1 rises (fast) -> r falls through the long NMOS into CE (timed)
XE2ap   e21 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay cell E input inverter, PMOS 0.42 um: its pfet-limited rise offsets part of the long NMOS spread across corners
XE2an   e21 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell E input inverter, PMOS 0.42 um: its pfet-limited rise offsets part of the long NMOS spread across corners
XE2bp   r2 e21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: fast PMOS charge of CE on the turn-on edge
XE2bn   r2 e21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell E: long NMOS, timed discharge (early time 2-5 ns)
XCE2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=1 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ delay cell E capacitor: nfet gate, about 11 fF (tracks the oxide, unlike a MIM)
XE2sw   r2 e21 e2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay cell E: switch of the starved path, on with the long NMOS
XE2c1   e2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE2c2   e2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE2c3   e2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE2c4   e2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE2c5   e2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
XE2c6   e2s ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay cell E: starved path, a copy of the ibc diode: its current rises with temperature and is flat with supply, against the long NMOS
* output NANDs: m = NAND(r, vdd) for p2 (r on the top NMOS), me = NAND(q, r) for p2e
XM2pa   m2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XM2pb   m2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XM2na   m2 r2 M2_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XM2nb   M2_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ main phase NAND, same gate as the early one so p rises with p_e
XN2pa   me2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
XN2pb   me2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
XN2na   me2 q2 N2_s vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
XN2nb   N2_s r2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ early phase NAND: q on the top NMOS (p_e falls as soon as q falls), r on the bottom; NMOS 0.7 um, a little weaker than the main NAND, so p_e rises with p or just after
* drivers for p2 (3 inverters) and p2_b (2 inverters), 200 fF each
XD2ap   m2i m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ driver pre-stage, minimum
XD2an   m2i m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver pre-stage, minimum
XD2bp   m2j m2i vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ driver taper (fan-out about 3)
XD2bn   m2j m2i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ driver taper (fan-out about 3)
XD2cp   p2 m2j vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD2cn   p2 m2j vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD2dp   m2k m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ complement taper (fan-out about 3)
XD2dn   m2k m2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ complement taper (fan-out about 3)
XD2ep   p2_b m2k vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ complement output driver, as the true one
XD2en   p2_b m2k vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ complement output driver, as the true one
* drivers for p2e (3 inverters) and p2e_b (2 inverters), 200 fF each
XD2eap  me2i me2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ driver pre-stage, minimum
XD2ean  me2i me2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ driver pre-stage, minimum
XD2ebp  me2j me2i vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ driver taper (fan-out about 3)
XD2ebn  me2j me2i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ driver taper (fan-out about 3)
XD2ecp  p2e me2j vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD2ecn  p2e me2j vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ output driver: 200 fF with edges under 3 ns at ss/-40 C/1.62 V
XD2edp  me2k me2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ complement taper (fan-out about 3)
XD2edn  me2k me2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ complement taper (fan-out about 3)
XD2eep  p2e_b me2k vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58  $ complement output driver, as the true one
XD2een  p2e_b me2k vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ complement output driver, as the true one
* feedback f2 = NOT p2 (high while p2 is low), sensed at the driven output
XF2p    f2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ feedback inverter, minimum (adds 2 fF to the output)
XF2n    f2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feedback inverter, minimum (adds 2 fF to the output)
* dummy of the feedback inverter on p2e: the same load, so p2e does not rise ahead of p2
XG2p    fd2 p2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ dummy load, as the feedback inverter
XG2n    fd2 p2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ dummy load, as the feedback inverter

* ---- estimated wire loads of the internal nets (about 0.1 fF/um)
Cw_ck_n ck_n vss 1f
Cw_clk_i clk_i vss 1f
Cw_en_l en_l vss 1f
Cw_g2 g2 vss 1f
Cw_x1 x1 vss 1f
Cw_x2 x2 vss 1f
Cw_q1 q1 vss 1f
Cw_q2 q2 vss 1f
Cw_r1 r1 vss 1f
Cw_r2 r2 vss 1f
Cw_m1 m1 vss 1f
Cw_m2 m2 vss 1f
Cw_me1 me1 vss 1f
Cw_me2 me2 vss 1f
Cw_f1 f1 vss 1f
Cw_f2 f2 vss 1f
.ends hiplet_clkgen
