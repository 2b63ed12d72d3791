* The dc and dcneg benches' measurement (included at the end of benches/modulator_dc.inc, and
* by the tests in tests/test_dc_measure.py on decks with known waveforms). It needs the saved
* vectors v(vdd), v(valid), v(bs), i(VDD), v(xdut.u1p), v(xdut.u1n), v(xdut.u2p), v(xdut.u2n).
* Figures:
*   t_valid_us    time from en rising (at 1 us) to valid rising
*   ones_density  share of ones in bs over the 192 cycles after valid, sampled at valid +
*                 (k + 1/2) T, 5 ns before the end of P1 at tt (valid rises just after P1 starts)
*   i_active_ua   average vdd current over those 192 cycles
*   u1cm_v, u2cm_v  the integrators' output common modes, averaged over those cycles
* Every measure starts at an impossible value: a failed one keeps it and prints no figure.
.control
* .param values are not vectors in .control: the same numbers again
let tclk = 976.5625e-9
let ten = 1e-6
let ncount = 192
let vth = 0.5 * v(vdd)[0]
* every measure starts at -1: a failed measure keeps it, and nothing is printed from it
let tvalid = -1
meas tran tvalid when v(valid)=vth rise=1
let tstop = tvalid + (ncount + 0.5) * tclk
if tvalid < 0
  echo "ERROR: valid never rose; no figure of the run is measured"
else
  let t_valid_us = (tvalid - ten) * 1e6
  echo "t_valid_us = $&t_valid_us"
  if tstop > time[length(time)-1]
    echo "ERROR: the run ends before 192 cycles after valid; ones_density not measured"
  else
    let ones = 0
    let bad = 0
    let k = 0
    while k < ncount
      let ts = tvalid + (k + 0.5) * tclk
      let bsk = -1
      meas tran bsk find v(bs) at=$&ts
      if bsk < -0.5
        let bad = bad + 1
      end
      if bsk > vth
        let ones = ones + 1
      end
      let k = k + 1
    end
    if bad > 0
      echo "ERROR: $&bad samples of bs could not be read; ones_density not measured"
    else
      let ones_density = ones / ncount
      echo "ones_density = $&ones_density"
    end
    let t0 = tvalid + 0.5 * tclk
    let t1 = tvalid + (ncount + 0.5) * tclk
    let ivdd = 1
    meas tran ivdd avg i(VDD) from=$&t0 to=$&t1
    if ivdd < 0
      let i_active_ua = -ivdd * 1e6
      echo "i_active_ua = $&i_active_ua"
    end
    let u1cm = (v(xdut.u1p) + v(xdut.u1n)) / 2
    let u2cm = (v(xdut.u2p) + v(xdut.u2n)) / 2
    let u1cm_v = -1
    let u2cm_v = -1
    meas tran u1cm_v avg u1cm from=$&t0 to=$&t1
    meas tran u2cm_v avg u2cm from=$&t0 to=$&t1
    if u1cm_v > 0
      echo "u1cm_v = $&u1cm_v"
    end
    if u2cm_v > 0
      echo "u2cm_v = $&u2cm_v"
    end
  end
end
.endc
