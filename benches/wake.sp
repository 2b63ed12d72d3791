Hiplet whole modulator: wake-up, second burst and supply ramp with en high, transistors
* Three wakes in one run, the sequencer co-simulated; each next event follows the last valid:
*   0  en rises at 4 us (full supply);
*   1  en falls at te, 2 to 3 cycles after wake 0's valid, and rises again 2 us later (second
*      burst);
*   2  vdd falls to 0 at tc, 2 to 3 cycles after wake 1's valid, within 0.1 us, stays at 0 for
*      5 us and ramps back over 20 us with en high (en follows vdd); the run ends 3 cycles
*      after wake 2's valid.
* The control block below runs the transient in pieces: it stops where valid rises (or where a
* wake has had 26 us, the row's 25 us and a little more, without it: then it goes no further,
* and the measurement prints an ERROR and no figure), adds te or tc to the en and supply
* sources' corners (alter), and goes on. ngspice sets no breakpoint on corners added so: an
* added 2 ns en edge takes one timestep (at most 20 ns), which the sequencer, sampling en on
* clock edges about 0.4 cycle away, does not see. Every cycle with the integrators switching
* costs about 400 timepoints at the truncation-error control that this bench needs (below), so
* the bench runs no converting stretch that nothing reads (note "wake: a fixed 125 us timeline
* spent half its timepoints where nothing was read"). te and tc sit at the clock phase of the
* bench's earlier fixed times (40 us and 70 us), so each wake meets the clock as it did there.
* Figures (the worst of the three wakes):
*   t_valid_us  time from en rising (wakes 0, 1) or from the end of the ramp (wake 2) to valid rising
*   cm_err_mv   worst |output common mode - vcmo| of either integrator at valid's rise
*   cm_conv_mv  worst |output common mode - vcmo| of either integrator at the P2 ends while
*               converting (from int_rst's release to the end of the wake's window)
*   vcmi_rel_mv worst |vcmi - its settled value| at int_rst's release (rst falling through
*               vdd/2); settled = vcmi's average over the last 2 cycles of the same wake's
*               window (the 2 cycles before te, before tc, or before the end)
*   pd_highs    cycles in which bs or valid is high while en is low (sampled in mid-P2 in the
*               three cycles before wake 0 and in two cycles of the en-low gap before wake 1)
* and, for reading, a line for each wake with its own figures and vcmo at its valid. They are
* measured by benches/measure_wake.inc, which tests/test_wake_measure.py tests on known waveforms.

.include $ROOT/blocks/hiplet_top.spice
.param tclk=976.5625n

* vh, half the supply, for the control block's stop on valid
Vvh vh 0 {vdd/2}
* the supply: {vdd}; the control block adds the fall at tc (0.1 us), 5 us at 0 and the 20 us
* ramp back
VDD vdd 0 pwl(0 {vdd} 1 {vdd})
Vss vss 0 0
* the input converts through every wake: a DC of +0.5 FS (0.45 V differential on 0.9 V of common
* mode, the dc bench's), so that the integrators swing while the common mode is read at valid and
* while converting (at zero input the CMFB's refresh sees only small plate swings and hides a
* refresh switch that no longer conducts: doc/notes/int-cmfb-refresh-switch-ss.md)
Vip vip_s 0 1.125
Vin vin_s 0 0.675
Rip vip_s vinp 1k
Rin vin_s vinn 1k
Vrp vrp_s 0 1.35
Vrn vrn_s 0 0.45
Rrp vrp_s vrefp 50
Rrn vrn_s vrefn 50
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_s clk 50
* en: low until 4 us (2 ns edges); the control block adds the gap from te to te + 2 us and the
* supply's fall and ramp (en follows vdd)
Ven en_s 0 pwl(0 0 4u 0 4.002u {vdd})
Ren en_s en 50

Xdut vdd vss vinp vinn vrefp vrefn clk en bs valid hiplet_top
Xlbs bs vss vss vdd vdd bs_l sky130_fd_sc_hd__inv_1
Xlval valid vss vss vdd vdd valid_l sky130_fd_sc_hd__inv_1

.save v(bs) v(valid) v(en) v(vdd) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmo)
+ v(xdut.bias_ok) v(xdut.rst) v(xdut.clk_en) v(xdut.vcmi) v(vh)

* trapezoidal rule, device bypass and the KLU solver: about 40% faster than Gear with the default
* solver, with fewer timepoints (30 us of the dc bench at tt: 53 s against 87 s). The
* truncation-error control stays at the trtol 1 that ngspice sets with XSPICE devices present:
* with trtol 7 (set xtrtol=7, as the dc and sleep benches run) the common mode at valid moved by
* up to 7.7 mV on the mismatch samples, with the trapezoidal rule and with Gear alike (notes "CI
* simulation time, bench by bench" and the wake note above). The maximum step is 20 ns: the
* clock's breakpoints set the fine steps at every edge.
.options method=trap bypass=1 klu

.control
set num_threads=1
* ---- wake 0: en rises at 4 us; from there, stop where valid rises, or 26 us after en (the
* operating point may hold valid near half the supply, where the sequencer's outputs start)
stop when time > 4u
tran 5n 140u 0 20n
delete all
stop when v(valid) > v(vh)
stop when time > 30.002u
resume
* the run's state, in the transient's plot
let tclk = 976.5625e-9
let ok = 1
let te = -1
let tc = -1
let tend = -1
let n = length(time) - 1
let tv0 = time[n]
if v(valid)[n] < v(vh)[n]
  echo "ERROR: valid did not rise within 26 us of en in wake 0; the run stops here"
  let ok = 0
end
* ---- wake 1: en falls at te (at 40 us plus whole cycles: the phase of the earlier fixed
* time), at least 2 cycles after valid, and rises 2 us later; stop after valid has fallen,
* then where valid rises again, or 26 us after en
if ok = 1
  let te = 40e-6 + tclk * ceil((tv0 + 2 * tclk - 40e-6) / tclk)
  let vv = v(vdd)[0]
  let te1 = te + 2e-9
  let te2 = te + 2e-6
  let te3 = te + 2.002e-6
  alter @ven[pwl] = [ 0 0 4e-6 0 4.002e-6 $&vv $&te $&vv $&te1 0 $&te2 0 $&te3 $&vv ]
  let tstop1 = te + 2.5e-6
  delete all
  stop when time > $&tstop1
  resume
  let tlim1 = te3 + 26e-6
  delete all
  stop when v(valid) > v(vh)
  stop when time > $&tlim1
  resume
  let n = length(time) - 1
  let tv1 = time[n]
  if v(valid)[n] < v(vh)[n]
    echo "ERROR: valid did not rise within 26 us of en in wake 1; the run stops here"
    let ok = 0
  end
end
* ---- wake 2: vdd falls at tc (at 70 us plus whole cycles), at least 2 cycles after valid;
* stop after the ramp, then where valid rises, or 26 us after the ramp's end
if ok = 1
  let tc = 70e-6 + tclk * ceil((tv1 + 2 * tclk - 70e-6) / tclk)
  let tc1 = tc + 0.1e-6
  let tc2 = tc + 5e-6
  let tc3 = tc + 25e-6
  alter @vdd[pwl] = [ 0 $&vv $&tc $&vv $&tc1 0 $&tc2 0 $&tc3 $&vv ]
  alter @ven[pwl] = [ 0 0 4e-6 0 4.002e-6 $&vv $&te $&vv $&te1 0 $&te2 0 $&te3 $&vv $&tc $&vv $&tc1 0 $&tc2 0 $&tc3 $&vv ]
  let tstop2 = tc + 25.5e-6
  delete all
  stop when time > $&tstop2
  resume
  let tlim2 = tc3 + 26e-6
  delete all
  stop when v(valid) > v(vh)
  stop when time > $&tlim2
  resume
  let n = length(time) - 1
  let tv2 = time[n]
  if v(valid)[n] < v(vh)[n]
    echo "ERROR: valid did not rise within 26 us of the ramp's end in wake 2"
    let ok = 0
  else
    let tend = tv2 + 3 * tclk
    delete all
    stop when time > $&tend
    resume
  end
end
delete all
write wake.raw
* ---- the windows for benches/measure_wake.inc: each wake's en rise (the ramp's end in wake
* 2), the start and end of the window in which its valid and int_rst release are sought, and
* the five held-low samples (mid-P2 of cycles 1 to 3, and two cycles of the gap, at the phase
* of cycles 41 and 42 in the earlier fixed times). A wake that the run did not reach keeps -1,
* and the measurement prints an ERROR for it.
let t_en = vector(3) * 0 - 1
let t_from = vector(3) * 0 - 1
let t_to = vector(3) * 0 - 1
let t_low = vector(5) * 0 - 1
let t_en[0] = 4.002e-6
let t_from[0] = 4e-6
let t_low[0] = 1.25 * tclk
let t_low[1] = 2.25 * tclk
let t_low[2] = 3.25 * tclk
if te > 0
  let t_to[0] = te
  let t_en[1] = te3
  let t_from[1] = te2
  let t_low[3] = te + 41.25 * tclk - 40e-6
  let t_low[4] = te + 42.25 * tclk - 40e-6
end
if tc > 0
  let t_to[1] = tc
  let t_en[2] = tc3
  let t_from[2] = tc2
end
if tend > 0
  let t_to[2] = tend
end
.endc
.include $ROOT/benches/measure_wake.inc
.end
