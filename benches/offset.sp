Hiplet first integrator: OTA1 input offset, the integrator's own offset and the Cs1/Ci1 ratio
* hiplet_int1 held by its pins, biased by hiplet_bias (en high), clocked by hiplet_clkgen,
* loaded by its next stage hiplet_int2 (held in reset: it still samples u1 on Cs2 in every P1)
* and by the macro's wire loads; the DAC selects come from hiplet_comp, whose inputs are a
* bench square wave (y = +1, -1, +1, ... in the converting cycles). x = 0: both inputs at
* 0.9 V from one source through 1 kohm each. Run with mismatch (fixed seeds) these figures are
* the Python model's offset and capacitor-ratio parameters:
*   vos_ota1_mv    OTA1's input offset: the differential gate voltage v(gp) - v(gn) at which
*                  its differential output is zero (operating point, below); the modulator
*                  then converts x + vos_ota1 (u1[n+1] = u1[n] + a1 (x + vos - y FS))
*   vos_int1_mv    the same offset seen by the running integrator (OTA offset plus the
*                  switches' charge-injection mismatch), from the transient, in volts of x
*   a1             the integrator's step gain, Cs1/Ci1 with the OTA's finite gain (plan: 0.25)
*   ratio_err_pct  (a1 / 0.25 - 1) in percent
* Operating point (op1 = 1): phases stopped (clk_en low), INT1 out of reset, its loop closed by
* the bench through the loop-break pins: each gate pin gp/gn at its output minus (vcmo - vcmi)
* (the level the integrator's own loop gives), the CMFB pins cmc = cmg at vcmfb_ref + (output
* common mode - vcmo) (the dynamic CMFB's steady state). Then (op1 = 0) the pins are joined as
* in hiplet_top, the phases run, INT1 is reset for 10 cycles (its CMFB settles) and released at
* a rising clock edge as the sequencer does, and u1 is read in mid-P1 of 9 cycles: the 8 steps
* between them give a1 from the difference of the y = -1 and y = +1 steps (x and the offset
* cancel) and vos_int1 from their sum. The measurement is benches/measure_offset.inc, tested in
* tests/test_offset_measure.py. Its operating-point checks: bias_ok high, INT1's supply current
* 5 to 60 uA, output common mode within 50 mV of vcmo, |u1| under 50 mV (the loop closed).
.param op1=1 tclk=976.5625n trel={10.5*tclk}

VDD vdd 0 {vdd}
* INT1's own supply source, for its current
Vdd1 vdd1 0 {vdd}
Vss vss 0 0
* references through 50 ohm
Vrp vrp_s 0 1.35
Vrn vrn_s 0 0.45
Rrp vrp_s refp 50
Rrn vrn_s refn 50
* x = 0: both inputs from one 0.9 V source through 1 kohm each
Vin0 in_s 0 0.9
Rinp in_s inp 1k
Rinn in_s inn 1k
* en high, clk 2 ns edges, both through 50 ohm; clk_en high only in the transient
Ven en_s 0 {vdd}
Ren en_s en 50
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_s clk 50
Vcen cen_s 0 {vdd*(1-op1)}
Rcen cen_s clk_en 50
* INT1's reset: in the transient high until the clock edge at trel (2 ns edges); low in the
* operating point. INT2 stays in reset.
Vr1 r1_s 0 pwl(0 {vdd*(1-op1)} {trel} {vdd*(1-op1)} {trel+2n} 0)
Rr1 r1_s rst1 50
Vr1b r1b_s 0 pwl(0 {vdd*op1} {trel} {vdd*op1} {trel+2n} {vdd})
Rr1b r1b_s rst1_b 50
Vr2 r2_s 0 {vdd}
Rr2 r2_s rst2 50
Vr2b r2b_s 0 0
Rr2b r2b_s rst2_b 50
* comparator inputs: +-25 mV per side about 0.75 V, changed in mid-P2 so that the decision of
* the first converting cycle (P1 from trel) is y = +1, then alternating; through INT2's output
* impedance in P1 (40 kohm, 0.3 pF)
Vcp cp_s 0 pulse(0.725 0.775 {trel-0.25*tclk} 2n 2n {tclk-2n} {2*tclk})
Vcn cn_s 0 pulse(0.775 0.725 {trel-0.25*tclk} 2n 2n {tclk-2n} {2*tclk})
Rcp cp_s cinp 40k
Rcn cn_s cinn 40k
Ccp cinp vss 0.3p
Ccn cinn vss 0.3p

Xbias vdd vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc hiplet_bias
Xclk vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ibc hiplet_clkgen
Xcmp vdd vss cinp cinn p1 p2 vss y dp dp_b dn dn_b bs hiplet_comp
Xint1 vdd1 vss inp inn refp refn vcmi vcmo vcmfb_ref ib1
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst1 rst1_b u1p u1n
+ s1p s1n g1p g1n c1 c1 hiplet_int1
Xint2 vdd vss u1p u1n refp refn vcmi vcmo vcmfb_ref ib2
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst2 rst2_b u2p u2n
+ s2p s2n s2p s2n c2 c2 hiplet_int2
* loads: bias_ok into a kit inverter (the synchroniser), bs into a kit inverter, INT2's outputs
* into the comparator's input stand-in (20 fF), the macro's wire loads
Xlok bias_ok vss vss vdd vdd bias_ok_l sky130_fd_sc_hd__inv_1
Xlbs bs vss vss vdd vdd bs_l sky130_fd_sc_hd__inv_1
Cu2p u2p vss 20f
Cu2n u2n vss 20f
Cw_u1p u1p vss 4f
Cw_u1n u1n vss 4f
Cw_p1 p1 vss 8f
Cw_p1b p1_b vss 8f
Cw_p1e p1e vss 8f
Cw_p1eb p1e_b vss 8f
Cw_p2 p2 vss 8f
Cw_p2b p2_b vss 8f
Cw_p2e p2e vss 8f
Cw_p2eb p2e_b vss 8f
Cw_dp dp vss 6f
Cw_dpb dp_b vss 6f
Cw_dn dn vss 6f
Cw_dnb dn_b vss 6f
Cw_rst rst1 vss 6f
Cw_rstb rst1_b vss 6f

* ---- loop-break pins. Transient (op1 = 0): summing node to gate through 1 ohm (joined), the
* bench's laws through 1e15 ohm (absent). Operating point (op1 = 1): the other way round. These
* laws are measurement apparatus of the bench, not parts of the circuit.
Rsgp s1p g1p {1 + op1*1e15}
Rsgn s1n g1n {1 + op1*1e15}
Efbp efbp 0 vol='v(u1p) - v(vcmo) + v(vcmi)'
Efbn efbn 0 vol='v(u1n) - v(vcmo) + v(vcmi)'
Rfbp efbp g1p {1 + (1-op1)*1e15}
Rfbn efbn g1n {1 + (1-op1)*1e15}
Ecm ecm 0 vol='v(vcmfb_ref) + 0.5*(v(u1p) + v(u1n)) - v(vcmo)'
Rcm ecm c1 {1 + (1-op1)*1e15}

* the bias core's started state (as the startup bench), for both operating points
.nodeset v(xbias.vgn)=0.55 v(xbias.vgp)={vdd-1.0} v(xbias.sn)=0

* tight tolerances: the steps are read to about 20 uV of 0.225 V
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* solver: KLU and device bypass (the tolerances above still bound each step), truncation-error
* control 20 (ngspice's default 7): the steps are read where the integrator has settled, and
* reltol still sets each point's accuracy (notes "Block benches: fixed small steps and the default
* solver held CI over its 30 minutes" and "CI simulation time, bench by bench")
.options method=trap klu bypass=1 trtol=20
.save v(vdd) v(u1p) v(u1n) v(dp) v(dn) v(refp) v(refn) v(vcmo) v(bias_ok) i(Vdd1)
.include $ROOT/benches/measure_offset.inc
.end
