Hiplet whole modulator: wake-up after a long power-down, zero input, transistors
* The state a long sleep leaves, then en rises at 2 us, the sequencer co-simulated:
* - the operating point at time 0 is a DC solution with en low, so every node that only a stored
*   charge could hold (boot capacitors, the CMFB and integrating capacitors' floating plates)
*   stands where leakage alone puts it: every stored boost has leaked;
* - the integrators' outputs u1p, u1n, u2p, u2n (nets of hiplet_top) are held at vdd in that
*   solution (.ic), where they float while the OTAs are off, and rst, rst_b (nets of hiplet_top)
*   at vdd and 0, as the sequencer holds them in power-down (the co-simulated sequencer's outputs
*   start at 0 and drive rst high again about 1.3 ns into the run).
* The bench cannot plant a partly leaked boost inside a drawn block: a reset short that kept a
* boost on rst would start here from its fully leaked DC state (on an ad-hoc run of the first
* cut's short at ff that state still conducted once the outputs reached vcmo).
* Input x = 0 (both inputs at 0.9 V through 1 kohm). Figures (benches/measure_sleep.inc, tested
* in tests/test_sleep_measure.py):
*   u1_rel_mv, u2_rel_mv  u1 and u2 (differential) when int_rst falls (rst at vdd/2), signed
*   u_rel_mv              the larger magnitude of the two
*   cm_err_mv             the worse of the two integrators' |output common mode - vcmo| at
*                         valid's rise, the wake bench's cm_err_mv (the same lines:
*                         benches/measure_cm.inc)
*   cm1_rel_mv, cm2_rel_mv  each integrator's output common mode - vcmo when int_rst falls,
*                         signed, for reading
*   run_max               longest run of equal bits of bs in the first 32 cycles after valid
*                         (sampled in mid-P2); a second-order loop started from zero state gives 2
*                         at x = 0, one started railed 7 or more
*   ones32                ones in those 32 bits, for reading
*   v_min                 the lowest voltage of vcmi and the four summing nodes (s1p, s1n, s2p,
*                         s2n: nets of hiplet_top) over the whole run, in V

.include $ROOT/blocks/hiplet_top.spice
.param tclk=976.5625n

VDD vdd 0 {vdd}
Vss vss 0 0
Vip vip_s 0 0.9
Vin vin_s 0 0.9
Rip vip_s vinp 1k
Rin vin_s vinn 1k
Vrp vrp_s 0 1.35
Vrn vrn_s 0 0.45
Rrp vrp_s vrefp 50
Rrn vrn_s vrefn 50
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 2u 0 2.002u {vdd})
Ren en_s en 50

Xdut vdd vss vinp vinn vrefp vrefn clk en bs valid hiplet_top
Xlbs bs vss vss vdd vdd bs_l sky130_fd_sc_hd__inv_1
Xlval valid vss vss vdd vdd valid_l sky130_fd_sc_hd__inv_1

* the long sleep's state in the operating point: outputs at vdd, the reset asserted
.ic v(xdut.u1p)={vdd} v(xdut.u1n)={vdd} v(xdut.u2p)={vdd} v(xdut.u2n)={vdd}
.ic v(xdut.rst)={vdd} v(xdut.rst_b)=0

.save v(bs) v(valid) v(en) v(vdd) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.rst)
+ v(xdut.clk_en) v(xdut.bias_ok) v(xdut.vcmo) v(xdut.vcmi) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p)
+ v(xdut.s2n) v(xdut.c1) v(xdut.c2)

* the wake bench's solver settings (trapezoidal rule, bypass, KLU; max step 20 ns)
.options method=trap bypass=1 klu
.tran 5n 56u 0 20n

.control
set num_threads=1
* ngspice lowers trtol from its default 7 to 1 for the whole circuit when XSPICE devices (the
* sequencer's bridges and co-simulation) are present; xtrtol keeps the default, as the dc
* bench does (note "CI simulation time, bench by bench")
set xtrtol=7
run
write sleep.raw
.endc
.include $ROOT/benches/measure_sleep.inc
.end
