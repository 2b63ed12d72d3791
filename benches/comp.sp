Hiplet comparator bench: 1 mV of each sign at 0.75 V common mode, decision time, kick-back, supply current
* hiplet_comp driven as in the modulator: inp/inn from sources through an impedance like
* INT2's closed-loop output in P1 (1/(beta*gm) of about 40 kohm for gm about 25 uS, beta 0.9,
* with about 0.3 pF on each output node: Ci2 in series with the summing node, CMFB caps, wires);
* p1/p2 from PWL sources with 2 ns edges through 100 ohm (the clock generator's drivers),
* non-overlapping by 8 ns; out_en high through 50 ohm. Loads: 100 fF on dp, dp_b, dn, dn_b;
* bs drives a kit inverter and 50 fF. The comparator has its own supply source VDD.
* Cycles (P1 = first half): 0: -50 mV (y = 0); 1: +1 mV (y must rise); 2: -1 mV (y must fall);
* 3: inp 1.1 V, inn 0.4 V; 4: inp 0.4 V, inn 1.1 V; 5: +1 mV. Inputs change in mid-P2.
* Then p1, p2 and out_en stay low (power-down state) and the idle current is averaged.
* Prints t_decide_ns (p1 rising at 50% to y at 90%/10% of vdd, worse of the two 1 mV cases),
* ok_1mv, ok_large, kick_mv (peak deviation of inp or inn from its source during cycles 1, 2),
* kick_diff_mv (the same for the differential input),
* i_comp_ua (average over cycles 1 to 4) and i_comp_pd_na (idle, p1 = p2 = out_en = 0).
.param tclk=976.562n

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
Vss vss 0 0
* INT2 output model: ideal level, 40 kohm, 0.3 pF per side
Vsp sp 0 pwl(0.0000n 0.7250 732.4219n 0.7250 742.4219n 0.7505 1708.9844n 0.7505 1718.9844n 0.7495 2685.5469n 0.7495 2695.5469n 1.1000 3662.1094n 1.1000 3672.1094n 0.4000 4638.6719n 0.4000 4648.6719n 0.7505 5615.2344n 0.7505 5625.2344n 0.7500)
Vsn sn 0 pwl(0.0000n 0.7750 732.4219n 0.7750 742.4219n 0.7495 1708.9844n 0.7495 1718.9844n 0.7505 2685.5469n 0.7505 2695.5469n 0.4000 3662.1094n 0.4000 3672.1094n 1.1000 4638.6719n 1.1000 4648.6719n 0.7495 5615.2344n 0.7495 5625.2344n 0.7500)
Rsp sp inp 40k
Rsn sn inn 40k
Csp inp vss 0.3p
Csn inn vss 0.3p
* phases
Vp1 p1s 0 pwl(0.0000n 0 8.0000n 0 10.0000n {vdd} 486.2812n {vdd} 488.2812n 0 984.5625n 0 986.5625n {vdd} 1462.8438n {vdd} 1464.8438n 0 1961.1250n 0 1963.1250n {vdd} 2439.4062n {vdd} 2441.4062n 0 2937.6875n 0 2939.6875n {vdd} 3415.9688n {vdd} 3417.9688n 0 3914.2500n 0 3916.2500n {vdd} 4392.5312n {vdd} 4394.5312n 0 4890.8125n 0 4892.8125n {vdd} 5369.0938n {vdd} 5371.0938n 0)
Vp2 p2s 0 pwl(0.0000n 0 496.2812n 0 498.2812n {vdd} 974.5625n {vdd} 976.5625n 0 1472.8438n 0 1474.8438n {vdd} 1951.1250n {vdd} 1953.1250n 0 2449.4062n 0 2451.4062n {vdd} 2927.6875n {vdd} 2929.6875n 0 3425.9688n 0 3427.9688n {vdd} 3904.2500n {vdd} 3906.2500n 0 4402.5312n 0 4404.5312n {vdd} 4880.8125n {vdd} 4882.8125n 0 5379.0938n 0 5381.0938n {vdd} 5857.3750n {vdd} 5859.3750n 0)
Rp1 p1s p1 100
Rp2 p2s p2 100
Ven ens 0 pwl(0 {vdd} 5615.2344n {vdd} 5617.2344n 0)
Ren ens out_en 50

Xdut vdd vss inp inn p1 p2 out_en y dp dp_b dn dn_b bs hiplet_comp
Cdp dp vss 100f
Cdpb dp_b vss 100f
Cdn dn vss 100f
Cdnb dn_b vss 100f
Cbs bs vss 50f
Xlbs bs vss vss vddl vddl bs_l sky130_fd_sc_hd__inv_1

* tight tolerances: at the default reltol (1e-3, about 1.8 mV on these nodes) a decision on a few
* mV is decided by the solver (doc/notes/comp-bench-solver-tolerance.md)
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.save i(VDD) v(vdd) v(y) v(inp) v(inn) v(sp) v(sn) v(p1) v(dp) v(dn) v(dp_b) v(dn_b) v(bs)
.tran 0.05n 6859.3750n

.control
set num_threads=1
run
meas tran vd find v(vdd) at=5n
let th_hi = 0.9*vd
let th_lo = 0.1*vd
* cycle 1: p1 rises (50%) at 985.5625 ns
let yend1 = 0
meas tran yend1 find v(y) at=1444.8438n
let yend1_ok = yend1
* cycle 2: p1 rises (50%) at 1962.1250 ns
let yend2 = 0
meas tran yend2 find v(y) at=2421.4062n
let yend2_ok = yend2
* cycle 3: p1 rises (50%) at 2938.6875 ns
let yend3 = 0
meas tran yend3 find v(y) at=3397.9688n
let yend3_ok = yend3
* cycle 4: p1 rises (50%) at 3915.2500 ns
let yend4 = 0
meas tran yend4 find v(y) at=4374.5312n
let yend4_ok = yend4
* cycle 5: p1 rises (50%) at 4891.8125 ns
let yend5 = 0
meas tran yend5 find v(y) at=5351.0938n
let yend5_ok = yend5
let ty1 = 1473.8438n
meas tran ty1 when v(y)=$&th_hi rise=last from=985.5625n to=1564.8438n
let ty2 = 2450.4062n
meas tran ty2 when v(y)=$&th_lo fall=last from=1962.1250n to=2541.4062n
let ty5 = 5380.0938n
meas tran ty5 when v(y)=$&th_hi rise=last from=4891.8125n to=5471.0938n
let t1 = (ty1 - 985.5625n) * 1e9
let t2 = (ty2 - 1962.1250n) * 1e9
let t5 = (ty5 - 4891.8125n) * 1e9
let ok1 = yend1 gt 0.9*vd
let ok2 = yend2 lt 0.1*vd
let ok3 = yend3 gt 0.9*vd
let ok4 = yend4 lt 0.1*vd
let ok5 = yend5 gt 0.9*vd
let ok_1mv = ok1 * ok2 * ok5
let ok_large = ok3 * ok4
let t_decide_ns = t1
if t2 gt t_decide_ns
  let t_decide_ns = t2
end
if ok_1mv lt 0.5
  let t_decide_ns = 1000
end
let t_decide_after_overload_ns = t5
let kick = 0
let dkp = v(inp)-v(sp)
let dkn = v(inn)-v(sn)
meas tran kmax_inp1 max dkp from=976.5625n to=1699.2188n
meas tran kmin_inp1 min dkp from=976.5625n to=1699.2188n
if abs(kmax_inp1) gt kick
  let kick = abs(kmax_inp1)
end
if abs(kmin_inp1) gt kick
  let kick = abs(kmin_inp1)
end
meas tran kmax_inn1 max dkn from=976.5625n to=1699.2188n
meas tran kmin_inn1 min dkn from=976.5625n to=1699.2188n
if abs(kmax_inn1) gt kick
  let kick = abs(kmax_inn1)
end
if abs(kmin_inn1) gt kick
  let kick = abs(kmin_inn1)
end
meas tran kmax_inp2 max dkp from=1953.1250n to=2675.7812n
meas tran kmin_inp2 min dkp from=1953.1250n to=2675.7812n
if abs(kmax_inp2) gt kick
  let kick = abs(kmax_inp2)
end
if abs(kmin_inp2) gt kick
  let kick = abs(kmin_inp2)
end
meas tran kmax_inn2 max dkn from=1953.1250n to=2675.7812n
meas tran kmin_inn2 min dkn from=1953.1250n to=2675.7812n
if abs(kmax_inn2) gt kick
  let kick = abs(kmax_inn2)
end
if abs(kmin_inn2) gt kick
  let kick = abs(kmin_inn2)
end
let kick_mv = kick * 1000
* differential part of the kick-back (what could disturb INT2 differentially)
let dkd = dkp - dkn
let kickd = 0
meas tran kdmax1 max dkd from=976.5625n to=1699.2188n
meas tran kdmin1 min dkd from=976.5625n to=1699.2188n
if abs(kdmax1) gt kickd
  let kickd = abs(kdmax1)
end
if abs(kdmin1) gt kickd
  let kickd = abs(kdmin1)
end
meas tran kdmax2 max dkd from=1953.1250n to=2675.7812n
meas tran kdmin2 min dkd from=1953.1250n to=2675.7812n
if abs(kdmax2) gt kickd
  let kickd = abs(kdmax2)
end
if abs(kdmin2) gt kickd
  let kickd = abs(kdmin2)
end
let kick_diff_mv = kickd * 1000
meas tran ivdd avg i(VDD) from=976.5625n to=4882.8125n
let i_comp_ua = -ivdd * 1e6
meas tran ipd avg i(VDD) from=6159.3750n to=6859.3750n
let i_comp_pd_na = -ipd * 1e9
echo "t_decide_ns = $&t_decide_ns"
echo "ok_1mv = $&ok_1mv"
echo "ok_large = $&ok_large"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "i_comp_ua = $&i_comp_ua"
echo "i_comp_pd_na = $&i_comp_pd_na"
echo "t_decide_after_overload_ns = $&t_decide_after_overload_ns"
.endc
.end
