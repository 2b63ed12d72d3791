Hiplet whole modulator: wake-up, second burst and supply ramp with en high, transistors
* Three wakes in one run, the sequencer co-simulated:
*   0  en rises at 4 us (full supply);
*   1  en low from 40 to 42 us, then high again (second burst);
*   2  vdd falls to 0 at 70 us and ramps back from 75 to 95 us with en high (en follows vdd).
* Figures (the worst of the three wakes):
*   t_valid_us  time from en rising (wakes 0, 1) or from the end of the ramp (wake 2) to valid rising
*   cm_err_mv   worst |output common mode - vcmo| of either integrator at valid's rise
*   pd_highs    cycles in which bs or valid is high while en is low (sampled every cycle in
*               mid-P2 before wake 0 and in the en-low gap before wake 1: five samples)
* and, for reading, a line for each wake with its own figures and vcmo at its valid.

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
+ v(xdut.bias_ok) v(xdut.rst) v(xdut.clk_en)

* trapezoidal rule, device bypass and the KLU solver: about 40% faster than Gear with the default
* solver, with fewer timepoints (30 us of the dc bench at tt: 53 s against 87 s); the figures
* are averages and counts (dc at tt, 2026-12-23: ones density 0.745 with trap, 0.750 with
* Gear, one count of 192 apart)
.options method=trap bypass=1 klu
* max step 20 ns: the clock's breakpoints set the fine steps at every edge
.tran 5n 125u 0 20n

.control
set num_threads=1
run
write wake.raw
* .param values are not vectors in .control: the same number again
let tclk = 976.5625e-9
let vth = 0.5 * v(vdd)[0]
let u1cm = (v(xdut.u1p) + v(xdut.u1n)) / 2
let u2cm = (v(xdut.u2p) + v(xdut.u2n)) / 2
let e1 = abs(u1cm - v(xdut.vcmo))
let e2 = abs(u2cm - v(xdut.vcmo))
* every measure starts at -1: a failed measure keeps it, and no figure is printed from it
let bad = 0
let t_en = vector(3)
let t_en[0] = 4.002e-6
let t_en[1] = 42.002e-6
let t_en[2] = 95e-6
let t_from = vector(3)
let t_from[0] = 4e-6
let t_from[1] = 42e-6
let t_from[2] = 75e-6
let t_to = vector(3)
let t_to[0] = 40e-6
let t_to[1] = 70e-6
let t_to[2] = 125e-6
let tv_us = vector(3)
let cm_mv = vector(3)
let k = 0
while k < 3
  let a = t_from[k]
  let b = t_to[k]
  let tv = -1
  meas tran tv when v(valid)=vth rise=1 from=$&a to=$&b
  if tv < 0
    echo "ERROR: valid did not rise in wake $&k"
    let bad = bad + 1
  else
    let e1v = -1
    let e2v = -1
    let vco = -1
    meas tran e1v find e1 at=$&tv
    meas tran e2v find e2 at=$&tv
    meas tran vco find v(xdut.vcmo) at=$&tv
    if (e1v < 0) | (e2v < 0) | (vco < 0)
      echo "ERROR: common mode not read at valid in wake $&k"
      let bad = bad + 1
    end
    let tv_us[k] = (tv - t_en[k]) * 1e6
    let cm_mv[k] = e1v * 1e3
    if e2v > e1v
      let cm_mv[k] = e2v * 1e3
    end
    let tvk = tv_us[k]
    let cmk = cm_mv[k]
    echo "wake $&k: t_valid $&tvk us, cm_err $&cmk mV, vcmo $&vco V"
  end
  let k = k + 1
end
if bad = 0
  let t_valid_us = vecmax(tv_us)
  let cm_err_mv = vecmax(cm_mv)
  echo "t_valid_us = $&t_valid_us"
  echo "cm_err_mv = $&cm_err_mv"
end
* held low: one sample a cycle, in mid-P2 (m*tclk + tclk/4), while en is low: cycles 1 to 3
* before wake 0, and cycles 41 and 42 in wake 1's gap
let highs = 0
let badh = 0
foreach m 1 2 3 41 42
  let ts = $m * tclk + 0.25 * tclk
  let bsk = -1
  let vak = -1
  meas tran bsk find v(bs) at=$&ts
  meas tran vak find v(valid) at=$&ts
  if (bsk < -0.5) | (vak < -0.5)
    let badh = badh + 1
  end
  if (bsk > vth) | (vak > vth)
    let highs = highs + 1
  end
end
if badh = 0
  let pd_highs = highs
  echo "pd_highs = $&pd_highs"
else
  echo "ERROR: bs or valid could not be read while en was low"
end
.endc
.end
