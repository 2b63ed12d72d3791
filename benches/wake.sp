Hiplet whole modulator: wake-up, second burst and supply ramp with en high, transistors
* Three wakes in one run, the sequencer co-simulated:
*   0  en rises at 4 us (full supply);
*   1  en low from 40 to 42 us, then high again (second burst);
*   2  vdd falls to 0 at 70 us and ramps back from 75 to 95 us with en high (en follows vdd).
* Figures (the worst of the three wakes):
*   t_valid_us  time from en rising (wakes 0, 1) or from the end of the ramp (wake 2) to valid rising
*   cm_err_mv   worst |output common mode - vcmo| of either integrator at valid's rise
*   vcmi_rel_mv worst |vcmi - its settled value| at int_rst's release (rst falling through
*               vdd/2); settled = vcmi's average over the last 2 cycles of the same wake
*   pd_highs    cycles in which bs or valid is high while en is low (sampled every cycle in
*               mid-P2 before wake 0 and in the en-low gap before wake 1: five samples)
* and, for reading, a line for each wake with its own figures and vcmo at its valid. They are
* measured by benches/measure_wake.inc, which tests/test_wake_measure.py tests on known waveforms.

.include $ROOT/blocks/hiplet_top.spice
.param tclk=976.5625n

VDD vdd 0 pwl(0 {vdd} 70u {vdd} 70.1u 0 75u 0 95u {vdd})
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
Ven en_s 0 pwl(0 0 4u 0 4.002u {vdd} 40u {vdd} 40.002u 0 42u 0 42.002u {vdd} 70u {vdd} 70.1u 0 75u 0 95u {vdd})
Ren en_s en 50

Xdut vdd vss vinp vinn vrefp vrefn clk en bs valid hiplet_top
Xlbs bs vss vss vdd vdd bs_l sky130_fd_sc_hd__inv_1
Xlval valid vss vss vdd vdd valid_l sky130_fd_sc_hd__inv_1

.save v(bs) v(valid) v(en) v(vdd) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmo)
+ v(xdut.bias_ok) v(xdut.rst) v(xdut.clk_en) v(xdut.vcmi)

* trapezoidal rule, device bypass and the KLU solver: about 40% faster than Gear with the default
* solver, with fewer timepoints (30 us of the dc bench at tt: 53 s against 87 s); no run of
* this bench compared the two methods
.options method=trap bypass=1 klu
* max step 20 ns: the clock's breakpoints set the fine steps at every edge
.tran 5n 125u 0 20n

.control
set num_threads=1
run
write wake.raw
.endc
.include $ROOT/benches/measure_wake.inc
.end
