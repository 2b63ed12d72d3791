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
* cycles of the wake's window), pd_highs (samples with bs or valid high while en is low); a line
* for each wake with its own figures. Every measure starts at -1: a failed one keeps it, and no
* figure is printed from it.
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
* against its settled value, the average over the last 2 cycles of the same window
let vrel_mv = vector(3)
let badv = 0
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
    echo "ERROR: rst did not fall in wake $&k; vcmi at release not measured"
    let badv = badv + 1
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
  end
  let k = k + 1
end
if badv = 0
  let vcmi_rel_mv = vecmax(abs(vrel_mv))
  echo "vcmi_rel_mv = $&vcmi_rel_mv"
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
