Hiplet comparator: input offset by successive approximation, transistors
* hiplet_comp as in the comp bench: inputs from sources through INT2's output impedance in P1
* (40 kohm, 0.3 pF a side) at 0.75 V common mode, p1/p2 with 2 ns edges through 100 ohm,
* out_en high, the DAC selects loaded with 100 fF each, bs with a kit inverter and 50 fF.
* Each trial is two clock cycles at one differential input vd = v(inp) - v(inn); y is read at the
* end of the second P1. A search of 9 halvings over -128 to +128 mV (first checking that y is
* low at -128 mV and high at +128 mV) finds the input at which y changes to 0.5 mV:
*   vos_comp_mv   the comparator's input offset: y = 1 for v(inp) - v(inn) above it. It is
*                 referred to u2 (INT2's output); the Python model adds it to the quantiser's
*                 threshold. Under mismatch (fixed seeds) it is mostly the StrongARM input pair's.
* The search is benches/measure_comp_offset.inc, tested in tests/test_comp_offset_measure.py.
.param vd=0 tclk=976.5625n

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
Vss vss 0 0
Vsp sp 0 {0.75 + vd/2}
Vsn sn 0 {0.75 - vd/2}
Rsp sp inp 40k
Rsn sn inn 40k
Csp inp vss 0.3p
Csn inn vss 0.3p
* phases: P1 from 10 ns for 476 ns, P2 from 498 ns for 476 ns, each period tclk
Vp1 p1s 0 pulse(0 {vdd} 8n 2n 2n 476.28n {tclk})
Vp2 p2s 0 pulse(0 {vdd} 496.28n 2n 2n 476.28n {tclk})
Rp1 p1s p1 100
Rp2 p2s p2 100
Ven ens 0 {vdd}
Ren ens out_en 50

Xdut vdd vss inp inn p1 p2 out_en y dp dp_b dn dn_b bs hiplet_comp
Cdp dp vss 100f
Cdpb dp_b vss 100f
Cdn dn vss 100f
Cdnb dn_b vss 100f
Cbs bs vss 50f
Xlbs bs vss vss vddl vddl bs_l sky130_fd_sc_hd__inv_1

* tight tolerances: at the default reltol (1e-3, about 1.8 mV on these nodes) decisions on a few
* mV came out non-monotonic in vd; at 1e-5 and 1e-6 they are monotonic and agree within 1 mV
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.save v(vdd) v(y)
.include $ROOT/benches/measure_comp_offset.inc
.end
