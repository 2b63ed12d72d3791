* The offset bench's analyses and measurement (included at the end of benches/offset.sp, and by
* the tests in tests/test_offset_measure.py on decks with known waveforms). It needs the
* parameter op1 (1: operating point with the bench's loop, 0: the running integrator), the
* vectors v(vdd), v(u1p), v(u1n), v(vcmo), v(bias_ok), i(Vdd1) (the operating point), v(u1p),
* v(u1n), v(dp), v(dn), v(refp), v(refn) (the transient), and the offset bench's timing:
* T = 976.5625 ns, INT1 released at 10.5 T, u1 read in mid-P1 (10.75 T + n T, n = 0 to 8), the
* DAC select of step n read in mid-P2 (11.25 T + n T).
* Figures: vos_ota1_mv (operating point), a1, ratio_err_pct, vos_int1_mv (transient), and for
* reading i_int1_ua and u1cm_err_mv. Every measure starts at an impossible value: a failed one
* keeps it, and no figure is printed from it.
.control
set num_threads=1
let tclk = 976.5625e-9
let trel = 10.5 * tclk
let nst = 8
* ---- operating point: OTA1's loop closed by the bench through its loop-break pins
op
let vth = 0.5 * v(vdd)
let vd1 = v(u1p) - v(u1n)
let cme = 0.5 * (v(u1p) + v(u1n)) - v(vcmo)
let iint = -i(Vdd1) * 1e6
let okb = v(bias_ok)
let bad = 0
if okb < vth
  echo "ERROR: bias_ok is low at the operating point"
  let bad = bad + 1
end
if (iint < 5) | (iint > 60)
  echo "ERROR: INT1's supply current is out of 5 to 60 uA at the operating point"
  let bad = bad + 1
end
if abs(cme) > 0.05
  echo "ERROR: INT1's output common mode is more than 50 mV from vcmo at the operating point"
  let bad = bad + 1
end
if abs(vd1) > 0.05
  echo "ERROR: u1 is over 50 mV at the operating point: the bench's loop is not closed"
  let bad = bad + 1
end
let i_int1_ua = iint
let u1cm_err_mv = cme * 1e3
echo "i_int1_ua = $&i_int1_ua"
echo "u1cm_err_mv = $&u1cm_err_mv"
if bad = 0
  let vos_ota1_mv = vd1 * 1e3
  echo "vos_ota1_mv = $&vos_ota1_mv"
end
* ---- transient: the running integrator, y = +1, -1, ... from its release
alterparam op1=0
reset
* maximum step 20 ns (5 ns until 2026-12-24): u1 is read in mid-P1, where the integrator has
* settled, and reltol 1e-5 still bounds each point; at tt with the three samples a1, ratio_err_pct
* and vos_int1_mv moved by at most 0.00006 %, 0.0002 and 0.2 uV (doc/notes/bench-ci-time.md)
tran 0.5n 18.5546875u 0 20n
let vth = 0.5 * v(vdd)[0]
let u1 = v(u1p) - v(u1n)
let fsv = v(refp) - v(refn)
let bad = 0
let sp = 0
let np = 0
let sm = 0
let nm = 0
let fss = 0
let t0 = trel + 0.25 * tclk
let uprev = -100
meas tran uprev find u1 at=$&t0
if uprev < -99
  let bad = bad + 1
end
let k = 0
while k < nst
  let ta = trel + (k + 1.25) * tclk
  let tb = trel + (k + 0.75) * tclk
  let tf = trel + (k + 0.25) * tclk
  let un = -100
  let dpk = -1
  let dnk = -1
  let fsk = -1
  meas tran un find u1 at=$&ta
  meas tran dpk find v(dp) at=$&tb
  meas tran dnk find v(dn) at=$&tb
  meas tran fsk find fsv at=$&tf
  if (un < -99) | (dpk < -0.5) | (dnk < -0.5) | (fsk < -0.5)
    echo "ERROR: step $&k could not be read"
    let bad = bad + 1
  else
    let dl = un - uprev
    let fss = fss + fsk
    if (dpk > vth) & (dnk < vth)
      let sp = sp + dl
      let np = np + 1
    else
      if (dnk > vth) & (dpk < vth)
        let sm = sm + dl
        let nm = nm + 1
      else
        echo "ERROR: no single DAC select in the P2 of step $&k"
        let bad = bad + 1
      end
    end
  end
  let uprev = un
  let k = k + 1
end
if (bad = 0) & ((np = 0) | (nm = 0))
  echo "ERROR: the steps did not include both y = +1 and y = -1"
  let bad = bad + 1
end
if bad = 0
  let fs = fss / nst
  let dpm = sp / np
  let dmm = sm / nm
  let a1v = (dmm - dpm) / (2 * fs)
  if a1v > 0
    let a1 = a1v
    let ratio_err_pct = (a1v / 0.25 - 1) * 100
    let vos_int1_mv = (dmm + dpm) / (2 * a1v) * 1e3
    echo "a1 = $&a1"
    echo "ratio_err_pct = $&ratio_err_pct"
    echo "vos_int1_mv = $&vos_int1_mv"
  else
    echo "ERROR: the y = -1 steps are not above the y = +1 steps; no step gain"
  end
end
.endc
