* gain: DC gain of the integrators' OTAs with their integrator load, from the virtual-ground error
* INT1 and INT2 by their pins (loop-break pins joined as in hiplet_top), INT2 driving the
* comparator; ib1, ib2, vcmi, vcmo and vcmfb_ref from hiplet_bias (en high, on the bench's vdd);
* each integrator on its own supply source. A transient of the integrators switching as in
* conversion, with x = 0 and a planned y sequence: after 2 reset cycles and 10 cycles that leave
* u1 at 0, u1 steps to +0.225, +0.45, +0.225, 0, -0.225 V (cycles 12 to 16) and back to 0.
* The OTA's gain over the output swing is read from the summing nodes (pins sp/sn) against the
* outputs (benches/measure_gain.inc): A = -d(u)/d(v(sp) - v(sn)) between u1 = +0.45 and -0.225 V,
* at the end of P2, where the integrator has settled (a0_db INT1's, a0_int2_db INT2's), and, for
* the record, at the end of P1 (a0_hold_db, a0_int2_hold_db: the holding phase, where what the
* P1 start disturbs has not all settled at ss/-40 C). Everything is read on pins, so it holds for
* an extracted INT1.
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* solver: KLU and device bypass (the tolerances above still bound each step), truncation-error
* control 50 (ngspice's default 7; with reltol 1e-5 its bound is still 14 times tighter than
* ngspice's defaults) and a 20 ns maximum step (benches/measure_gain.inc): the samples are read
* where the integrators have settled, and reltol still sets each point's accuracy (notes "Block
* benches: fixed small steps and the default solver held CI over its 30 minutes" and "CI
* simulation time, bench by bench")
.options method=trap klu bypass=1 trtol=50
* supplies: one source for each integrator (its current is read), one for the bias and the comparator
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd0 vdd 0 {vdd}
* the macro's bias, en high through 50 ohm; ammeters (0 V) in the integrators' bias inputs
Ven en0 0 {vdd}
Ren en0 en 50
Xb vdd 0 en ib1 ib2 vcmi vcmo vref bias_ok ibc hiplet_bias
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
* phases: T = 976.5625 ns, P1 = clk high; p1 5 ns after the clock edge to 5 ns before mid-period,
* p2 5 ns after mid-period to 5 ns before the next edge (10 ns non-overlap), p1e/p2e fall 3 ns
* early; 1.5 ns edges, each through 50 ohm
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
* DAC selects dp = y AND p2, dn = (NOT y) AND p2, through 50 ohm: y = +1,-1 (reset), +1,-1,-1,+1,
* +1,-1,-1,+1,+1,-1 (cycles 2 to 11), -1,-1,+1,+1,+1,-1 (cycles 12 to 17)
Vdp dp0 0 PWL(0 0 493.2812n 0 494.7812n {vdd} 971.5625n {vdd} 973.0625n 0 2446.4062n 0 2447.9062n {vdd} 2924.6875n {vdd} 2926.1875n 0 5376.0937n 0 5377.5937n {vdd} 5854.3750n {vdd} 5855.8750n 0 6352.6562n 0 6354.1562n {vdd} 6830.9375n {vdd} 6832.4375n 0 9282.3437n 0 9283.8437n {vdd} 9760.6250n {vdd} 9762.1250n 0 10258.9062n 0 10260.4062n {vdd} 10737.1875n {vdd} 10738.6875n 0 14165.1562n 0 14166.6562n {vdd} 14643.4375n {vdd} 14644.9375n 0 15141.7187n 0 15143.2187n {vdd} 15620.0000n {vdd} 15621.5000n 0 16118.2812n 0 16119.7812n {vdd} 16596.5625n {vdd} 16598.0625n 0)
Rdp dp0 dp 50
Vdpb dpb0 0 PWL(0 {vdd} 493.2812n {vdd} 494.7812n 0 971.5625n 0 973.0625n {vdd} 2446.4062n {vdd} 2447.9062n 0 2924.6875n 0 2926.1875n {vdd} 5376.0937n {vdd} 5377.5937n 0 5854.3750n 0 5855.8750n {vdd} 6352.6562n {vdd} 6354.1562n 0 6830.9375n 0 6832.4375n {vdd} 9282.3437n {vdd} 9283.8437n 0 9760.6250n 0 9762.1250n {vdd} 10258.9062n {vdd} 10260.4062n 0 10737.1875n 0 10738.6875n {vdd} 14165.1562n {vdd} 14166.6562n 0 14643.4375n 0 14644.9375n {vdd} 15141.7187n {vdd} 15143.2187n 0 15620.0000n 0 15621.5000n {vdd} 16118.2812n {vdd} 16119.7812n 0 16596.5625n 0 16598.0625n {vdd})
Rdpb dpb0 dp_b 50
Vdn dn0 0 PWL(0 0 1469.8437n 0 1471.3437n {vdd} 1948.1250n {vdd} 1949.6250n 0 3422.9687n 0 3424.4687n {vdd} 3901.2500n {vdd} 3902.7500n 0 4399.5312n 0 4401.0312n {vdd} 4877.8125n {vdd} 4879.3125n 0 7329.2187n 0 7330.7187n {vdd} 7807.5000n {vdd} 7809.0000n 0 8305.7812n 0 8307.2812n {vdd} 8784.0625n {vdd} 8785.5625n 0 11235.4687n 0 11236.9687n {vdd} 11713.7500n {vdd} 11715.2500n 0 12212.0312n 0 12213.5312n {vdd} 12690.3125n {vdd} 12691.8125n 0 13188.5937n 0 13190.0937n {vdd} 13666.8750n {vdd} 13668.3750n 0 17094.8437n 0 17096.3437n {vdd} 17573.1250n {vdd} 17574.6250n 0)
Rdn dn0 dn 50
Vdnb dnb0 0 PWL(0 {vdd} 1469.8437n {vdd} 1471.3437n 0 1948.1250n 0 1949.6250n {vdd} 3422.9687n {vdd} 3424.4687n 0 3901.2500n 0 3902.7500n {vdd} 4399.5312n {vdd} 4401.0312n 0 4877.8125n 0 4879.3125n {vdd} 7329.2187n {vdd} 7330.7187n 0 7807.5000n 0 7809.0000n {vdd} 8305.7812n {vdd} 8307.2812n 0 8784.0625n 0 8785.5625n {vdd} 11235.4687n {vdd} 11236.9687n 0 11713.7500n 0 11715.2500n {vdd} 12212.0312n {vdd} 12213.5312n 0 12690.3125n 0 12691.8125n {vdd} 13188.5937n {vdd} 13190.0937n 0 13666.8750n 0 13668.3750n {vdd} 17094.8437n {vdd} 17096.3437n 0 17573.1250n 0 17574.6250n {vdd})
Rdnb dnb0 dn_b 50
* reset for the first 2 cycles, released in the gap before P1
Vrst rst0 0 PWL(0 {vdd} 1951.6250n {vdd} 1953.1250n 0)
Rrst rst0 rst 50
Vrstb rstb0 0 PWL(0 0 1951.6250n 0 1953.1250n {vdd})
Rrstb rstb0 rst_b 50
* analog input at its 0.9 V common mode (x = 0) through 1 kohm per side
Vin0 in0 0 0.9
Rinp in0 inp 1k
Rinn in0 inn 1k

* INT1 and its real next stage, INT2, each with its loop-break pins joined as in hiplet_top
* (summing nodes s1p/s1n, CMFB control c1); INT2 drives the comparator (hiplet_comp, its own
* next stage), whose decisions are not used here: y comes from the bench's dp/dn sources
X1 vdd1 0 inp inn refp refn vcmi vcmo vref ib1i p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u1p u1n s1p s1n s1p s1n c1 c1 hiplet_int1
X2 vdd2 0 u1p u1n refp refn vcmi vcmo vref ib2i p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u2p u2n s2p s2n s2p s2n c2 c2 hiplet_int2
* estimated wire loads between the blocks
Cw1p u1p 0 4f
Cw1n u1n 0 4f
Xcmp vdd 0 u2p u2n p1 p2 0 yc dpc dpc_b dnc dnc_b bsc hiplet_comp

.include $ROOT/benches/measure_gain.inc
.end
