* The gain bench's measurement (included at the end of benches/gain.sp, and by the tests in
* tests/test_gain_measure.py on decks with known waveforms). It needs the nets u1p, u1n, s1p, s1n
* (INT1's outputs and summing nodes), u2p, u2n, s2p, s2n (INT2's), vcmo, the ammeters Vdd1 and
* Vib1, and the bench's cycle plan: u1 = +0.45 V after the P2 of cycle 13 and -0.225 V after that
* of cycle 16 (T = 976.5625 ns); INT2's output moves by about 0.17 V between the same cycles.
* The virtual-ground error of each integrator, v(sp) - v(sn), is read at the end of P2 (2.5 ns
* before p2e starts to fall) and at the end of P1 (the holding phase, 2.3 ns before p1e falls), at
* both output levels: the OTA's gain over that swing is A = -d(out)/d(v(sp) - v(sn)). a0_db is
* INT1's and a0_int2_db INT2's at the end of P2, where the integrator has settled from its step:
* the DC gain. a0_hold_db and a0_int2_hold_db, the same at the end of P1, also hold whatever of
* the P1 start (INT2's sampling, Cr across Cc) has not yet settled. A run whose swing is not the planned
* one, whose gain has the wrong sign, whose INT1 output common mode (mean of the last two cycles)
* is more than 50 mV off vcmo, or whose measures failed prints ERROR and no figure.
.control
set num_threads=1
save v(u1p) v(u1n) v(s1p) v(s1n) v(u2p) v(u2n) v(s2p) v(s2n) v(vcmo) i(vdd1) i(vib1)
tran 0.5n 17571n 0 20n
let u1 = v(u1p)-v(u1n)
let e1 = v(s1p)-v(s1n)
let u2 = v(u2p)-v(u2n)
let e2 = v(s2p)-v(s2n)
let ucm1 = 0.5*(v(u1p)+v(u1n)) - v(vcmo)
set bad = 0
* samples: index 0, 1 = end of P2 of cycles 13 and 16; 2, 3 = end of P1 of cycles 14 and 17
let ua = vector(4)
let ea = vector(4)
let va = vector(4)
let fa = vector(4)
let k = 0
foreach t 13661.312n 16591.000n 14149.875n 17079.562n
  let mu1 = -999
  let me1 = -999
  let mu2 = -999
  let me2 = -999
  meas tran mu1 find u1 at=$t
  meas tran me1 find e1 at=$t
  meas tran mu2 find u2 at=$t
  meas tran me2 find e2 at=$t
  if mu1 < -900 or me1 < -900 or mu2 < -900 or me2 < -900
    echo "ERROR: a sample at $t could not be read"
    set bad = 1
  end
  let ua[k] = mu1
  let ea[k] = me1
  let va[k] = mu2
  let fa[k] = me2
  let k = k + 1
end
let ib1 = -1
let iint1 = 1
let cmo = -999
meas tran ib1 avg i(vib1) from=15625n to=17571n
meas tran iint1 avg i(vdd1) from=15625n to=17571n
meas tran cmo avg ucm1 from=15625n to=17571n
if ib1 < 0 or iint1 > 0 or cmo < -900
  echo "ERROR: the supply, bias or common-mode measure failed"
  set bad = 1
end
if $bad = 0
  let du2p = ua[0] - ua[1]
  let du1p = ua[2] - ua[3]
  let dv2p = va[0] - va[1]
  let dv1p = va[2] - va[3]
  let g1p2 = -du2p/(ea[0] - ea[1])
  let g1p1 = -du1p/(ea[2] - ea[3])
  let g2p2 = -dv2p/(fa[0] - fa[1])
  let g2p1 = -dv1p/(fa[2] - fa[3])
  let ib1u = ib1*1e6
  let ii1 = -iint1*1e6
  let cmom = cmo*1000
  echo "info INT1 swing P2 $&du2p V, P1 $&du1p V; INT2 swing P2 $&dv2p V, P1 $&dv1p V"
  echo "info gain INT1 P2 $&g1p2, P1 $&g1p1; INT2 P2 $&g2p2, P1 $&g2p1"
  echo "info ib1 $&ib1u uA, INT1 supply $&ii1 uA, INT1 output common mode - vcmo $&cmom mV"
  if abs(du2p - 0.675) > 0.0675 or abs(du1p - 0.675) > 0.0675
    echo "ERROR: INT1's swing is not the planned 0.675 V"
    set bad = 1
  end
  if abs(cmo) > 0.05
    echo "ERROR: INT1's output common mode is off vcmo by more than 50 mV"
    set bad = 1
  end
  if dv2p < 0.1 or dv1p < 0.1
    echo "ERROR: INT2's swing is under 0.1 V"
    set bad = 1
  end
  if g1p2 le 0 or g1p1 le 0 or g2p2 le 0 or g2p1 le 0
    echo "ERROR: a gain has the wrong sign"
    set bad = 1
  end
end
if $bad = 0
  let a1db = 20*log10(g1p2)
  let a2db = 20*log10(g2p2)
  let h1db = 20*log10(g1p1)
  let h2db = 20*log10(g2p1)
  echo "a0_db = $&a1db"
  echo "a0_int2_db = $&a2db"
  echo "a0_hold_db = $&h1db"
  echo "a0_int2_hold_db = $&h2db"
end
.endc
