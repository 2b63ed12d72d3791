* The wake bench's measurement (included at the end of benches/wake.sp, and by the tests in
* tests/test_wake_measure.py on decks with known waveforms). It needs the saved vectors v(vdd),
* v(valid), v(bs), v(xdut.u1p), v(xdut.u1n), v(xdut.u2p), v(xdut.u2n), v(xdut.vcmo),
* v(xdut.rst), v(xdut.vcmi), and the including deck's timing, as vectors in the transient's plot:
* t_en (3: each wake's en rise, or the supply ramp's end), t_from and t_to (3: the window in
* which each wake's valid and int_rst release are sought; -1 where the run did not reach the
* wake) and t_low (5: the instants at which bs and valid are sampled while en is low).
* Figures (the worst of the three wakes): t_valid_us, cm_err_mv (worst |output common mode -
* vcmo| of either integrator at valid's rise, read by benches/measure_cm.inc, which the sleep
* bench's measurement shares), vcmi_rel_mv (worst |vcmi - its settled value|
* when rst falls through vdd/2 at int_rst's release; settled = vcmi's average over the last 2
* cycles of the wake's window), cm_conv_mv (worst |output common mode - vcmo| of either
* integrator at the P2 ends while converting: at each rising clock edge, (m + 1/2) tclk, from
* int_rst's release to the end of the wake's window), pd_highs (samples with bs or valid high
* while en is low); a line for each wake with its own figures. Every measure starts at an
* impossible value (-1, or 9 V for a signed one): a failed one keeps it, and no figure is printed
* from it.
.control
* .param values are not vectors in .control: the same number again
let tclk = 976.5625e-9
let vth = 0.5 * v(vdd)[0]
* every measure starts at -1: a failed measure keeps it, and no figure is printed from it
let bad = 0
let tv_us = vector(3)
let cm_mv = vector(3)
let k = 0
while k < 3
  let a = t_from[k]
  let b = t_to[k]
  let tv = -1
  if b > a
    meas tran tv when v(valid)=vth rise=1 from=$&a to=$&b
  end
  if tv < 0
    echo "ERROR: valid did not rise in wake $&k"
    let bad = bad + 1
  else
    * the common mode at valid's rise: cm_e1v, cm_e2v and cm_vco (benches/measure_cm.inc, shared
    * with the sleep bench's measurement)
    let tcm = tv
.include measure_cm.inc
    let vco = cm_vco
    if (cm_e1v < 0) | (cm_e2v < 0) | (cm_vco < 0)
      echo "ERROR: common mode not read at valid in wake $&k"
      let bad = bad + 1
    end
    let tv_us[k] = (tv - t_en[k]) * 1e6
    let cm_mv[k] = cm_e1v * 1e3
    if cm_e2v > cm_e1v
      let cm_mv[k] = cm_e2v * 1e3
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
* vcmi at int_rst's release (rst falling through vdd/2, the first fall in the wake's window)
* against its settled value, the average over the last 2 cycles of the same window; and from the
* same release to the window's end, each integrator's signed output common mode - vcmo at the P2
* ends (the rising clock edges, where the clock source rises: (m + 1/2) tclk)
let vrel_mv = vector(3)
let conv_mv = vector(3)
let cs1 = (v(xdut.u1p) + v(xdut.u1n)) / 2 - v(xdut.vcmo)
let cs2 = (v(xdut.u2p) + v(xdut.u2n)) / 2 - v(xdut.vcmo)
let badv = 0
let badc = 0
let k = 0
while k < 3
  let a = t_from[k]
  let b = t_to[k]
  let b0 = b - 2 * tclk
  let tr = -1
  if b0 > a
    meas tran tr when v(xdut.rst)=vth fall=1 from=$&a to=$&b
  end
  if tr < 0
    echo "ERROR: rst did not fall in wake $&k; vcmi at release and the common mode while converting not measured"
    let badv = badv + 1
    let badc = badc + 1
  else
    let vir = -1
    let vis = -1
    meas tran vir find v(xdut.vcmi) at=$&tr
    meas tran vis avg v(xdut.vcmi) from=$&b0 to=$&b
    if (vir < 0) | (vis < 0)
      echo "ERROR: vcmi not read in wake $&k"
      let badv = badv + 1
    else
      let vrel_mv[k] = (vir - vis) * 1e3
      let vrk = vrel_mv[k]
      let trk = tr * 1e6
      echo "wake $&k: int_rst released at $&trk us, vcmi $&vir V, $&vrk mV from its settled $&vis V"
    end
    * the P2 ends after the release, up to the window's end: lowest and highest of each
    * integrator's signed error
    let lo1 = 9
    let hi1 = -9
    let lo2 = 9
    let hi2 = -9
    let nc = 0
    let tcm = (ceil(tr / tclk - 0.5) + 0.5) * tclk
    while tcm < b
      let e1 = 9
      let e2 = 9
      meas tran e1 find cs1 at=$&tcm
      meas tran e2 find cs2 at=$&tcm
      if (e1 > 8) | (e2 > 8)
        let badc = badc + 1
      else
        let nc = nc + 1
        if e1 < lo1
          let lo1 = e1
        end
        if e1 > hi1
          let hi1 = e1
        end
        if e2 < lo2
          let lo2 = e2
        end
        if e2 > hi2
          let hi2 = e2
        end
      end
      let tcm = tcm + tclk
    end
    if nc = 0
      echo "ERROR: no P2 end read while converting in wake $&k"
      let badc = badc + 1
    else
      let cvv = vector(4)
      let cvv[0] = lo1
      let cvv[1] = hi1
      let cvv[2] = lo2
      let cvv[3] = hi2
      let conv_mv[k] = 1e3 * vecmax(abs(cvv))
      let l1 = lo1 * 1e3
      let h1 = hi1 * 1e3
      let l2 = lo2 * 1e3
      let h2 = hi2 * 1e3
      let cvk = conv_mv[k]
      echo "wake $&k: common mode - vcmo at $&nc P2 ends while converting: u1 $&l1 to $&h1 mV, u2 $&l2 to $&h2 mV, worst $&cvk mV"
    end
  end
  let k = k + 1
end
if badv = 0
  let vcmi_rel_mv = vecmax(abs(vrel_mv))
  echo "vcmi_rel_mv = $&vcmi_rel_mv"
end
if badc = 0
  let cm_conv_mv = vecmax(conv_mv)
  echo "cm_conv_mv = $&cm_conv_mv"
end
* held low: bs and valid sampled at the deck's five instants t_low while en is low
let highs = 0
let badh = 0
foreach m 0 1 2 3 4
  let ts = t_low[$m]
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
