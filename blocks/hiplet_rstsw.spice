* hiplet_rstsw: differential reset short across an integrator's outputs a and b (kit devices only).
* Circuit and reasons: blocks/README.md (hiplet_rstsw).
.subckt hiplet_rstsw vdd vss rst rst_b p1 p1_b p2 p2_b a b

* static short on rst_b: on while a/b float near vdd (OTA off); no boost to lose. Minimum W:
* a few kohm there against nA of leakage mismatch; n-well on vdd, the highest node
XMps a rst_b b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* s1 = rst AND p1: s1_b = NAND(rst, p1), s1 = NOR(rst_b, p1_b), one gate each so that both edges
* come together. Minimum W: each drives about 3 fF; L = 0.35 um: powered in power-down (leakage)
XA1a s1_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1b s1_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1c s1_b rst a1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1d a1m p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NOR: series PMOS at W = 0.84 um for a rise comparable with the NAND's fall
XO1a o1m rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO1b s1 p1_b o1m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO1c s1 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO1d s1 p1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bootstrapped short in P1 (input side a)
XS1 vdd vss s1 s1_b a b hiplet_bootsw

* s2 = rst AND p2: the same gates on p2
XA2a s2_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2b s2_b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2c s2_b rst a2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2d a2m p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2a o2m rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2b s2 p2_b o2m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2c s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2d s2 p2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bootstrapped short in P2 (input side b: the two boot capacitors load a and b alike)
XS2 vdd vss s2 s2_b b a hiplet_bootsw

.ends hiplet_rstsw
