* hiplet_comp: StrongARM comparator with SR latch, DAC selects and bitstream output; see blocks/README.md.
.subckt hiplet_comp vdd vss inp inn p1 p2 out_en y dp dp_b dn dn_b bs

* ---- StrongARM latch. sa_a falls (and y rises) when v(inp) > v(inn).
* tail: W = 1 um gives a few hundred uA at the start of P1 (ns-scale evaluation); L = 0.5 um as it
* is the only off device on a vdd-to-vss path in precharge (power-down leakage).
XMt  tail p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail: up to a few hundred uA while p1 is high (ns evaluation); L 0.5 um, the only leaking path in precharge
* input pair: W = 1 um, L = 0.35 um: 9.3 mV threshold sigma a device (13 mV for the pair), the
* bulk of the offset; W kept at 1 um (Cgd overlap: kick-back into INT2), L long for matching.
XM1  di_a inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair: L 0.35 um for offset (13 mV sigma for the pair); W 1 um for low kick-back
XM2  di_b inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair: L 0.35 um for offset (13 mV sigma for the pair); W 1 um for low kick-back
* cross-coupled NMOS: the regeneration pair; minimum-width, L = 0.15 um (no static Vds in
* precharge: drains and sources are both pulled to vdd). Its 44 mV threshold sigma a device
* reaches the input times 0.035 (about 2 mV for the pair).
XM3  sa_a sa_b di_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ regeneration NMOS: small node capacitance; no static Vds in precharge
XM4  sa_b sa_a di_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ regeneration NMOS: small node capacitance; no static Vds in precharge
* cross-coupled PMOS: restore the winning side to vdd; W = 0.5 um keeps the node capacitance low.
* Its 21 mV threshold sigma a device reaches the input times 0.045 (about 1.4 mV for the pair).
XM5  sa_a sa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ restoring PMOS: small node capacitance; no static Vds in precharge
XM6  sa_b sa_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ restoring PMOS: small node capacitance; no static Vds in precharge
* precharge switches (on while p1 is low): minimum width, hundreds of ns to reset the nodes.
XM7  sa_a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ precharge: minimum, hundreds of ns available
XM8  sa_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ precharge: minimum, hundreds of ns available
XM9  di_a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ precharge: minimum, hundreds of ns available
XM10 di_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ precharge: minimum, hundreds of ns available

* ---- isolation inverters: the SR latch's input capacitance depends on its state (a NAND's
* series NMOS sees its stack node grounded or floating), which loads sa_a and sa_b unequally and
* showed as a hysteresis of more than 1 mV. Two identical inverters on each side give both
* StrongARM outputs the same state-independent load. Minimum size; L = 0.35 um (leakage).
XI1  sa_an sa_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI2  sa_an sa_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI3  sa_bn sa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI4  sa_bn sa_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI5  s_b sa_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI6  s_b sa_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI7  r_b sa_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)
XI8  r_b sa_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ isolation inverter: minimum, equal state-independent load; L 0.35 um (leakage)

* ---- NAND SR latch: y = NAND(s_b, yb), yb = NAND(r_b, y); s_b and r_b follow sa_a and sa_b
* (high in precharge = hold). L = 0.35 um: static and powered in power-down.
* NAND A (output y): pull-ups W = 0.6 um, series pull-downs W = 0.6 um (drives four gates).
XL1  y  s_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
XL2  y  yb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
XL3  y  s_b la  vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
XL4  la yb  vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
* NAND B (output yb): the same sizes (symmetric latch).
XL5  yb r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
XL6  yb y   vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
XL7  yb r_b lb  vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)
XL8  lb y   vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ SR latch NAND: drives four small gates; L 0.35 um (leakage)

* ---- DAC select dp = y AND p2: NAND (small) -> inverter driving dp; a small inverter and a
* second driver give dp_b. L = 0.35 um throughout (powered in power-down).
* NAND(y, p2): W = 0.5 um, drives two small gates only.
XD1  dpn y   vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XD2  dpn p2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XD3  dpn y   dpm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XD4  dpm p2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
* dp driver: 100 fF in a few ns (PMOS 2 um, NMOS 0.8 um at L = 0.35 um).
XD5  dp  dpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ driver: 100 fF in about 2 ns at ss; L 0.35 um
XD6  dp  dpn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ driver: 100 fF in about 2 ns at ss; L 0.35 um
* small inverter dpn -> dpi, then the dp_b driver (same size as the dp driver).
XD7  dpi dpn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small inverter before the complement driver
XD8  dpi dpn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ small inverter before the complement driver
XD9  dp_b dpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complement driver: 100 fF, as the true one
XD10 dp_b dpi vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ complement driver: 100 fF, as the true one

* ---- DAC select dn = yb AND p2: the same chain from yb.
XE1  dnn yb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XE2  dnn p2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XE3  dnn yb  dnm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XE4  dnm p2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ select NAND: drives two small gates; L 0.35 um
XE5  dn  dnn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ driver: 100 fF in about 2 ns at ss; L 0.35 um
XE6  dn  dnn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ driver: 100 fF in about 2 ns at ss; L 0.35 um
XE7  dni dnn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small inverter before the complement driver
XE8  dni dnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ small inverter before the complement driver
XE9  dn_b dni vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complement driver: 100 fF, as the true one
XE10 dn_b dni vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ complement driver: 100 fF, as the true one

* ---- bitstream bs = y AND out_en: NAND (small) -> driver for 50 fF.
XB1  bsn y      vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bs NAND: drives one driver; L 0.35 um
XB2  bsn out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bs NAND: drives one driver; L 0.35 um
XB3  bsn y      bsm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bs NAND: drives one driver; L 0.35 um
XB4  bsm out_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bs NAND: drives one driver; L 0.35 um
* bs driver: 50 fF in a few ns (PMOS 1.2 um, NMOS 0.5 um at L = 0.35 um).
XB5  bs  bsn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ bs driver: 50 fF plus a kit inverter in about 2 ns at ss
XB6  bs  bsn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bs driver: 50 fF plus a kit inverter in about 2 ns at ss

* ---- estimated wire loads of the internal nets (about 0.1 fF/um)
Cw_saa sa_a vss 1f
Cw_sab sa_b vss 1f
Cw_y   y    vss 3f
Cw_yb  yb   vss 2f
Cw_dpn dpn  vss 1f
Cw_dnn dnn  vss 1f
.ends hiplet_comp
