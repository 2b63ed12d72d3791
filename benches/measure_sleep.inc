* The sleep bench's measurement (included at the end of benches/sleep.sp, and by the tests in
* tests/test_sleep_measure.py on decks with known waveforms). It needs the saved vectors v(vdd),
* v(valid), v(bs), v(xdut.rst), v(xdut.u1p), v(xdut.u1n), v(xdut.u2p), v(xdut.u2n),
* v(xdut.vcmo), v(xdut.vcmi), v(xdut.s1p), v(xdut.s1n), v(xdut.s2p), v(xdut.s2n), and the sleep
* bench's timing: en rises at 2 us.
* Figures: u1_rel_mv, u2_rel_mv (differential u1, u2 when rst falls through vdd/2 after en
* rises), u_rel_mv (the larger magnitude), cm_err_mv (the worse of the two integrators'
* |output common mode - vcmo| at valid's rise, as the wake bench defines it: the same lines,
* benches/measure_cm.inc), run_max (longest run of equal bits of bs in the 32 cycles after
* valid, sampled in mid-P2), ones32 (ones among them), v_min (the lowest voltage of vcmi and the
* four summing nodes over the run); for reading, cm1_rel_mv and cm2_rel_mv,
* each integrator's signed output common mode - vcmo when rst falls. A failed measure keeps its
* impossible start value, and no figure is printed from it.
.control
let tclk = 976.5625e-9
let ten = 2e-6
let nbits = 32
let vth = 0.5 * v(vdd)[0]
let u1d = v(xdut.u1p) - v(xdut.u1n)
let u2d = v(xdut.u2p) - v(xdut.u2n)
* ---- the lowest voltage of vcmi and the summing nodes over the whole run (a wake after a long
* sleep must not take them below ground, where the switches' junctions on them conduct)
let nv = 0
let vlo = 100
let vx = 100
meas tran vx min v(xdut.vcmi)
if vx < 99
  let nv = nv + 1
  if vx < vlo
    let vlo = vx
  end
end
let vx = 100
meas tran vx min v(xdut.s1p)
if vx < 99
  let nv = nv + 1
  if vx < vlo
    let vlo = vx
  end
end
let vx = 100
meas tran vx min v(xdut.s1n)
if vx < 99
  let nv = nv + 1
  if vx < vlo
    let vlo = vx
  end
end
let vx = 100
meas tran vx min v(xdut.s2p)
if vx < 99
  let nv = nv + 1
  if vx < vlo
    let vlo = vx
  end
end
let vx = 100
meas tran vx min v(xdut.s2n)
if vx < 99
  let nv = nv + 1
  if vx < vlo
    let vlo = vx
  end
end
if nv < 5
  echo "ERROR: $&nv of vcmi and the four summing nodes could be read; v_min is not measured"
else
  let v_min = vlo
  echo "v_min = $&v_min"
end
* ---- the integrators' state at int_rst release
let trel = -1
meas tran trel when v(xdut.rst)=vth fall=1 from=$&ten
if trel < 0
  echo "ERROR: int_rst did not fall after en rose; u1/u2 at release not measured"
else
  let u1r = -100
  let u2r = -100
  meas tran u1r find u1d at=$&trel
  meas tran u2r find u2d at=$&trel
  if (u1r < -99) | (u2r < -99)
    echo "ERROR: u1 or u2 could not be read at int_rst release"
  else
    let u1_rel_mv = u1r * 1e3
    let u2_rel_mv = u2r * 1e3
    let u_rel_mv = abs(u1_rel_mv)
    if abs(u2_rel_mv) > u_rel_mv
      let u_rel_mv = abs(u2_rel_mv)
    end
    echo "u1_rel_mv = $&u1_rel_mv"
    echo "u2_rel_mv = $&u2_rel_mv"
    echo "u_rel_mv = $&u_rel_mv"
  end
  * for reading: each integrator's common mode against vcmo at the release, signed
  let c1d = (v(xdut.u1p) + v(xdut.u1n)) / 2 - v(xdut.vcmo)
  let c2d = (v(xdut.u2p) + v(xdut.u2n)) / 2 - v(xdut.vcmo)
  let c1r = -100
  let c2r = -100
  meas tran c1r find c1d at=$&trel
  meas tran c2r find c2d at=$&trel
  if (c1r < -99) | (c2r < -99)
    echo "ERROR: the common modes could not be read at int_rst release"
  else
    let cm1_rel_mv = c1r * 1e3
    let cm2_rel_mv = c2r * 1e3
    echo "cm1_rel_mv = $&cm1_rel_mv"
    echo "cm2_rel_mv = $&cm2_rel_mv"
  end
end
* ---- the first bits after valid
let tvalid = -1
meas tran tvalid when v(valid)=vth rise=1 from=$&ten
if tvalid < 0
  echo "ERROR: valid did not rise; the bits and the common mode at valid are not measured"
else
  * the common mode at valid's rise (cm_e1v, cm_e2v, cm_vco: benches/measure_cm.inc, shared with
  * the wake bench's measurement)
  let tcm = tvalid
.include measure_cm.inc
  if (cm_e1v < 0) | (cm_e2v < 0) | (cm_vco < 0)
    echo "ERROR: the common mode could not be read at valid"
  else
    let cm_err_mv = cm_e1v * 1e3
    if cm_e2v > cm_e1v
      let cm_err_mv = cm_e2v * 1e3
    end
    echo "cm_err_mv = $&cm_err_mv"
  end
  let tlast = tvalid + (nbits - 1 + 0.75) * tclk
  if tlast > time[length(time)-1]
    echo "ERROR: the run ends before 32 cycles after valid; the bits are not measured"
  else
    let bad = 0
    let ones = 0
    let run = 0
    let run_m = 0
    let prev = -1
    let k = 0
    while k < nbits
      let ts = tvalid + (k + 0.75) * tclk
      let bsk = -1
      meas tran bsk find v(bs) at=$&ts
      if bsk < -0.5
        let bad = bad + 1
      end
      let bit = 0
      if bsk > vth
        let bit = 1
        let ones = ones + 1
      end
      if bit = prev
        let run = run + 1
      else
        let run = 1
      end
      if run > run_m
        let run_m = run
      end
      let prev = bit
      let k = k + 1
    end
    if bad > 0
      echo "ERROR: $&bad samples of bs could not be read; the bits are not measured"
    else
      let run_max = run_m
      let ones32 = ones
      echo "run_max = $&run_max"
      echo "ones32 = $&ones32"
    end
  end
end
.endc
