* The settle bench's measurement (included at the end of benches/settle.sp, and by the tests in
* tests/test_settle_measure.py on decks with known waveforms). It needs the nets u1p, u1n (INT1's
* outputs), s1p, s1n (INT1's summing nodes), the ammeters Vdd1 (INT1's supply) and Vib1 (INT1's
* bias input), and .param vcm; the step's P2 runs from 14165.156 ns to 14639.438 ns (4 ns before
* p2 falls), the cycle before it from 12695.3125 ns.
* Per input common mode: t_settle from the start of P2 to the last time u1 is outside +-0.225 mV
* (0.05 % of the 0.45 V step) of its value at the end of P2; vsum_min, the lowest summing-node
* voltage in that P2; kick, the largest excursion of u1 the wrong way (up) in it. A run whose step
* is not within 10 % of -0.45 V (the integrator did not integrate), whose summing nodes do not
* rest between 0.1 and 0.5 V in the P1 before the step (a net that is not there reads 0 V), or
* whose measures failed prints an ERROR line, and the deck prints no figure.
* Steps of at most 2 ns in the step's P2 (t_settle is the last point outside the band, so the
* step there is its resolution): a source joined to nothing but its own resistor, with a corner
* every 2 ns from 14164 ns to the end of the run; ngspice puts a timepoint on every corner of a
* PULSE. Before that, the transient's maximum step is 20 ns.
Vbrk brk 0 PULSE(0 1 14164n 2n 2n 2n 8n)
Rbrk brk 0 1k
.control
set num_threads=1
save v(u1p) v(u1n) v(s1p) v(s1n) i(vdd1) i(vib1)
set worst = 0
set wvsm = 10
set wkick = -1000
set bad = 0
foreach cm 0.85 0.90 0.95
  alterparam vcm=$cm
  reset
  tran 0.2n 14644.438n 0 20n
  let u1 = v(u1p)-v(u1n)
  let ufin = -999
  let ustart = -999
  let ib1 = -1
  let iint1 = 1
  let sp0 = -999
  let sn0 = -999
  meas tran sp0 avg v(s1p) from=13690n to=14140n
  meas tran sn0 avg v(s1n) from=13690n to=14140n
  meas tran ufin find u1 at=14639.438n
  meas tran ustart find u1 at=14165.156n
  meas tran ib1 avg i(vib1) from=13671.875n to=14639.438n
  meas tran iint1 avg i(vdd1) from=12695.3125n to=13671.875n
  let dstep = ufin - ustart
  if ufin < -900 or ustart < -900 or ib1 < 0 or iint1 > 0 or sp0 < -900 or sn0 < -900
    echo "ERROR vcm $cm: a measure failed"
    set bad = 1
  else
  if sp0 < 0.1 or sp0 > 0.5 or sn0 < 0.1 or sn0 > 0.5
    echo "ERROR vcm $cm: a summing node rests at $&sp0 / $&sn0 V in the P1 before the step, outside 0.1 to 0.5 V"
    set bad = 1
  else
    if abs(dstep + 0.45) > 0.045
      echo "ERROR vcm $cm: step $&dstep V, not within 10 % of -0.45 V"
      set bad = 1
    else
      let win = (time ge 14165.156e-9) * (time le 14639.438e-9)
      let outb = abs(u1 - ufin) gt 0.225e-3
      let tlast = vecmax(outb * win * time)
      let ts = (tlast - 14165.156e-9)*1e9
      let sm = vecmin(v(s1p) + 10*(1-win))
      let sn = vecmin(v(s1n) + 10*(1-win))
      let vsm = sm
      if sn < sm
        let vsm = sn
      end
      let kick = (vecmax(u1*win - 10*(1-win)) - ustart)*1000
      let ib1u = ib1*1e6
      let ii1 = -iint1*1e6
      echo "info vcm $cm: t_settle $&ts ns, u1 from $&ustart V by $&dstep V, vsum_min $&vsm V, kick $&kick mV, ib1 $&ib1u uA, INT1 supply $&ii1 uA"
      if $&ts > $worst
        set worst = "$&ts"
      end
      if $&vsm < $wvsm
        set wvsm = "$&vsm"
      end
      if $&kick > $wkick
        set wkick = "$&kick"
      end
    end
  end
  end
end
if $bad = 0
  echo "t_settle_ns = $worst"
  echo "vsum_min_v = $wvsm"
  echo "kick_mv = $wkick"
end
.endc
