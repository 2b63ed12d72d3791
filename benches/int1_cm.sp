int1_cm: the first integrator alone, its output common mode after reset and its supply current
* INT1 held by its pins (the drawn block: one flat extracted subcircuit), biased by hiplet_bias
* (en high from the start), its loop-break pins joined as hiplet_top joins them, loaded by its next
* stage's input branch (INT2's: bootstrapped switches sampling u1 on Cs2 in P1, Cs2 bottom plates
* shorted in P2; Cs2 top plates held at ground here). Supply and temperature come from signoff.
* T = 976.5625 ns; phases as in the whole modulator (10 ns gaps, p1e/p2e 3 ns early, 1.5 ns edges,
* each through 50 ohm); rst high for 10 cycles, released 3 ns before P1 of cycle 10; input at
* 0.9 V common mode and no difference, through 1 kohm per side; y alternates (dp in the P2 of even
* cycles, dn in odd ones), so u1 swings about zero. Figures (benches/measure_int1_cm.inc):
* cm_err_mv, |output common mode - vcmo| over the last 45 ns of P1 in cycle 26 (16 cycles after
* reset), and i_int1_ua, INT1's mean vdd current over cycles 22 to 25.
Vdd0 vdd 0 {vdd}
* INT1's own supply, for its current
Vdd1 vdd1 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 1k
* hiplet_bias is no cell of this configuration: its schematic is included
.include $ROOT/blocks/hiplet_bias.spice
Xbias vdd 0 en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc hiplet_bias
* ibc loaded by its next stage, the clock generator's diode
XDibc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ib2 feeds INT2's ib diode (nfet_01v8 W = 0.5 um, L = 4 um) as in the macro
XMib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* references through 50 ohm
Vrp refp0 0 1.35
Rrp refp0 refp 50
Vrn refn0 0 0.45
Rrn refn0 refn 50
* phases
Vp1 p10 0 PULSE(0 {vdd} 5n 1.5n 1.5n 476.7813n 976.5625n)
Rp1 p10 p1 50
Vp1b p1b0 0 PULSE({vdd} 0 5n 1.5n 1.5n 476.7813n 976.5625n)
Rp1b p1b0 p1_b 50
Vp1e p1e0 0 PULSE(0 {vdd} 5n 1.5n 1.5n 473.7813n 976.5625n)
Rp1e p1e0 p1e 50
Vp1eb p1eb0 0 PULSE({vdd} 0 5n 1.5n 1.5n 473.7813n 976.5625n)
Rp1eb p1eb0 p1e_b 50
Vp2 p20 0 PULSE(0 {vdd} 493.2813n 1.5n 1.5n 476.7813n 976.5625n)
Rp2 p20 p2 50
Vp2b p2b0 0 PULSE({vdd} 0 493.2813n 1.5n 1.5n 476.7813n 976.5625n)
Rp2b p2b0 p2_b 50
Vp2e p2e0 0 PULSE(0 {vdd} 493.2813n 1.5n 1.5n 473.7813n 976.5625n)
Rp2e p2e0 p2e 50
Vp2eb p2eb0 0 PULSE({vdd} 0 493.2813n 1.5n 1.5n 473.7813n 976.5625n)
Rp2eb p2eb0 p2e_b 50
* DAC selects timed by p2: dp in even cycles, dn in odd ones (period 2 T)
Vdp dp0 0 PULSE(0 {vdd} 493.2813n 1.5n 1.5n 476.7813n 1953.125n)
Rdp dp0 dp 50
Vdpb dpb0 0 PULSE({vdd} 0 493.2813n 1.5n 1.5n 476.7813n 1953.125n)
Rdpb dpb0 dp_b 50
Vdn dn0 0 PULSE(0 {vdd} 1469.8438n 1.5n 1.5n 476.7813n 1953.125n)
Rdn dn0 dn 50
Vdnb dnb0 0 PULSE({vdd} 0 1469.8438n 1.5n 1.5n 476.7813n 1953.125n)
Rdnb dnb0 dn_b 50
* reset
Vrst rst0 0 PWL(0 {vdd} 9762.625n {vdd} 9764.125n 0)
Rrst rst0 rst 50
Vrstb rstb0 0 PWL(0 0 9762.625n 0 9764.125n {vdd})
Rrstb rstb0 rst_b 50
* input at common mode through 1 kohm per side
Vin in0 0 0.9
Rinp in0 inp 1k
Rinn in0 inn 1k

X1 vdd1 0 inp inn refp refn vcmi vcmo vcmfb_ref ib1 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u1p u1n s1p s1n s1p s1n c1 c1 hiplet_int1
* next stage: INT2's input branch (Cs2 0.125 pF, 7.756 um square MIM, top plate first)
XS2p vdd 0 p1 p1_b u1p b2p hiplet_bootsw
XS2n vdd 0 p1 p1_b u1n b2n hiplet_bootsw
XS2s vdd 0 p2 p2_b b2p b2n hiplet_bootsw
XC2p 0 b2p sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
XC2n 0 b2n sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
* estimated wire loads between the blocks
Cw1p u1p 0 4f
Cw1n u1n 0 4f

.control
set num_threads=1
save v(u1p) v(u1n) v(vcmo) i(Vdd1)
tran 0.5n 25.88u 0 2n
.endc
.include $ROOT/benches/measure_int1_cm.inc
.end
