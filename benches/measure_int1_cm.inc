* The int1_cm bench's measurement (included at the end of benches/int1_cm.sp, and by the tests in
* tests/test_int1_cm_measure.py on decks with known waveforms). It needs the saved vectors
* v(u1p), v(u1n), v(vcmo) and i(Vdd1), and the bench's timing (T = 976.5625 ns, P1 from 5 ns to
* 483.3 ns into each cycle).
* Figures: cm_err_mv, |(v(u1p) + v(u1n))/2 - v(vcmo)| averaged over 26 T + 435 ns to 26 T + 480 ns
* (the end of P1 in cycle 26); i_int1_ua, the mean current out of Vdd1 over 22 T to 26 T.
* Each measure starts at a value that no run gives: a failed one keeps it, and no figure is
* printed from it.
.control
let tclk = 976.5625e-9
let bad = 0
let cme = (v(u1p) + v(u1n)) / 2 - v(vcmo)
let ta = 26 * tclk + 435e-9
let tb = 26 * tclk + 480e-9
let ia = 22 * tclk
let ib = 26 * tclk
let cm = -1e9
let idd = 1e9
meas tran cm avg cme from=$&ta to=$&tb
meas tran idd avg i(Vdd1) from=$&ia to=$&ib
if cm < -1e8
  echo "ERROR: the output common mode was not read"
  let bad = bad + 1
end
if idd > 1e8
  echo "ERROR: INT1's supply current was not read"
  let bad = bad + 1
end
if bad = 0
  let cm_err_mv = abs(cm) * 1e3
  let i_int1_ua = -idd * 1e6
  echo "cm_err_mv = $&cm_err_mv"
  echo "i_int1_ua = $&i_int1_ua"
end
.endc
