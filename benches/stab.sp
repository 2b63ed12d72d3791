* stab: phase margins of INT1 and INT2, differential and CMFB loops, P2 and P1
* INT1 loaded by INT2 (its real next stage), INT2 by a 20 fF stand-in for the comparator's input,
* both by their pins, biased by hiplet_bias, every switch static in the on/off state of one phase:
* P2 (integrating) and P1 (holding), chosen by ph1 (benches/int_ac.inc). The loops are opened at
* the integrators' loop-break pins (summing side sp/sn against OTA-gate side gp/gn, CMFB-capacitor
* side cmc against sink-gate side cmg), which hiplet_top joins.
*
* Operating point: the summing nodes and the CMFB control nodes have no DC path of their own
* (capacitors). Each gets its DC law on its pin through a 1e12 H inductor (a short at DC, open
* above a few Hz): summing node = output - (vcmo - vcmi) (the closed-loop level), CMFB control =
* vcmfb_ref + output common mode - vcmo (the dynamic CMFB's steady state). The gate of each
* bootstrapped switch that is on and inside a loop or its load gets in + 0.85 vdd the same way
* (its boost capacitor has no DC state): the one inner-net list of these benches, in int_ac.inc.
* These are measurement apparatus of the bench, not parts of the circuit.
* Operating point check, in each phase: each integrator's supply current over its bias input
* current within 15 % of 0.46 x its PMOS units (INT1: 26 tail + 2 x 17 top + 2 bias branches = 62;
* INT2: 2 + 2 x 3 + 2 = 10), and its output common mode within 30 mV of vcmo; otherwise ERROR and
* no figure.
*
* Loop gain: Tian's method at each break (a 0 V source in series, AC voltage injection, then
* AC current injection into the return side; T = (Tv Ti - 1)/(Tv + Ti + 2)). The differential
* loops are broken at both OTA gates with opposite-phase injections (differential mode); the
* CMFB loops at the node between the Cc/Cr network and the NMOS sink gates.
.include $ROOT/benches/int_ac.inc
.control
set num_threads=1
set bad = 0
* ======== p2 configuration
alterparam ph1=0
reset
* preset so that a failed operating point (whose lets then fail too) reads as off, not as passed
let rat1 = 0
let rat2 = 0
let cm1 = 1e3
let cm2 = 1e3
op
let rat1 = -i(vdd1)/i(vib1)
let rat2 = -i(vdd2)/i(vib2)
let cm1 = (0.5*(v(u1p)+v(u1n)) - v(vcmo))*1000
let cm2 = (0.5*(v(u2p)+v(u2n)) - v(vcmo))*1000
echo "info ph1=0: INT1 supply / bias input $&rat1 (expected 28.5), output common mode - vcmo $&cm1 mV; INT2 $&rat2 (expected 4.60), $&cm2 mV"
if abs(rat1/28.52 - 1) > 0.15 or abs(rat2/4.60 - 1) > 0.15 or abs(cm1) > 30 or abs(cm2) > 30
  echo "ERROR ph1=0: an integrator's operating point is off; no phase margin is printed"
  set bad = 1
end
alter @v1tp[acmag]=1
alter @v1tn[acmag]=1
alter @v1tn[acphase]=180
ac dec 20 1 1e9
let tv_d1p2 = -(v(s1p)-v(s1n))/(v(g1p)-v(g1n))
let a_d1p2 = db(abs((v(u1p)-v(u1n))/(v(g1p)-v(g1n))))
let a0_d1p2 = a_d1p2[0]
set pl_d1p2 = $curplot
alter @v1tp[acmag]=0
alter @v1tn[acmag]=0
alter @i1tp[acmag]=1
alter @i1tn[acmag]=1
alter @i1tn[acphase]=180
ac dec 20 1 1e9
let if_d1p2 = -(i(v1tp)-i(v1tn))/2
let ti_d1p2 = (1-if_d1p2)/if_d1p2
let tvv_d1p2 = {$pl_d1p2}.tv_d1p2
let t_d1p2 = (tvv_d1p2*ti_d1p2-1)/(tvv_d1p2+ti_d1p2+2)
let tm_d1p2 = db(t_d1p2)
let tp_d1p2 = 180/pi*cph(t_d1p2)
meas ac fc_d1p2 when tm_d1p2=0
meas ac ph_d1p2 find tp_d1p2 at=fc_d1p2
let pm_d1p2 = 180+ph_d1p2
set pm_d1p2 = "$&pm_d1p2"
set fc_d1p2 = "$&fc_d1p2"
alter @i1tp[acmag]=0
alter @i1tn[acmag]=0
alter @v1tc[acmag]=1
ac dec 20 1 1e9
let tv_c1p2 = -v(c1c)/v(c1g)
set pl_c1p2 = $curplot
alter @v1tc[acmag]=0
alter @i1tc[acmag]=1
ac dec 20 1 1e9
let if_c1p2 = -i(v1tc)
let ti_c1p2 = (1-if_c1p2)/if_c1p2
let tvv_c1p2 = {$pl_c1p2}.tv_c1p2
let t_c1p2 = (tvv_c1p2*ti_c1p2-1)/(tvv_c1p2+ti_c1p2+2)
let tm_c1p2 = db(t_c1p2)
let tp_c1p2 = 180/pi*cph(t_c1p2)
meas ac fc_c1p2 when tm_c1p2=0
meas ac ph_c1p2 find tp_c1p2 at=fc_c1p2
let pm_c1p2 = 180+ph_c1p2
set pm_c1p2 = "$&pm_c1p2"
set fc_c1p2 = "$&fc_c1p2"
alter @i1tc[acmag]=0
alter @v2tp[acmag]=1
alter @v2tn[acmag]=1
alter @v2tn[acphase]=180
ac dec 20 1 1e9
let tv_d2p2 = -(v(s2p)-v(s2n))/(v(g2p)-v(g2n))
let a_d2p2 = db(abs((v(u2p)-v(u2n))/(v(g2p)-v(g2n))))
let a0_d2p2 = a_d2p2[0]
set pl_d2p2 = $curplot
alter @v2tp[acmag]=0
alter @v2tn[acmag]=0
alter @i2tp[acmag]=1
alter @i2tn[acmag]=1
alter @i2tn[acphase]=180
ac dec 20 1 1e9
let if_d2p2 = -(i(v2tp)-i(v2tn))/2
let ti_d2p2 = (1-if_d2p2)/if_d2p2
let tvv_d2p2 = {$pl_d2p2}.tv_d2p2
let t_d2p2 = (tvv_d2p2*ti_d2p2-1)/(tvv_d2p2+ti_d2p2+2)
let tm_d2p2 = db(t_d2p2)
let tp_d2p2 = 180/pi*cph(t_d2p2)
meas ac fc_d2p2 when tm_d2p2=0
meas ac ph_d2p2 find tp_d2p2 at=fc_d2p2
let pm_d2p2 = 180+ph_d2p2
set pm_d2p2 = "$&pm_d2p2"
set fc_d2p2 = "$&fc_d2p2"
alter @i2tp[acmag]=0
alter @i2tn[acmag]=0
alter @v2tc[acmag]=1
ac dec 20 1 1e9
let tv_c2p2 = -v(c2c)/v(c2g)
set pl_c2p2 = $curplot
alter @v2tc[acmag]=0
alter @i2tc[acmag]=1
ac dec 20 1 1e9
let if_c2p2 = -i(v2tc)
let ti_c2p2 = (1-if_c2p2)/if_c2p2
let tvv_c2p2 = {$pl_c2p2}.tv_c2p2
let t_c2p2 = (tvv_c2p2*ti_c2p2-1)/(tvv_c2p2+ti_c2p2+2)
let tm_c2p2 = db(t_c2p2)
let tp_c2p2 = 180/pi*cph(t_c2p2)
meas ac fc_c2p2 when tm_c2p2=0
meas ac ph_c2p2 find tp_c2p2 at=fc_c2p2
let pm_c2p2 = 180+ph_c2p2
set pm_c2p2 = "$&pm_c2p2"
set fc_c2p2 = "$&fc_c2p2"
alter @i2tc[acmag]=0
echo "info p2: dm1 fc $fc_d1p2 pm $pm_d1p2, cm1 fc $fc_c1p2 pm $pm_c1p2, dm2 fc $fc_d2p2 pm $pm_d2p2, cm2 fc $fc_c2p2 pm $pm_c2p2"
* ======== p1 configuration
alterparam ph1=1
reset
* preset so that a failed operating point (whose lets then fail too) reads as off, not as passed
let rat1 = 0
let rat2 = 0
let cm1 = 1e3
let cm2 = 1e3
op
let rat1 = -i(vdd1)/i(vib1)
let rat2 = -i(vdd2)/i(vib2)
let cm1 = (0.5*(v(u1p)+v(u1n)) - v(vcmo))*1000
let cm2 = (0.5*(v(u2p)+v(u2n)) - v(vcmo))*1000
echo "info ph1=1: INT1 supply / bias input $&rat1 (expected 28.5), output common mode - vcmo $&cm1 mV; INT2 $&rat2 (expected 4.60), $&cm2 mV"
if abs(rat1/28.52 - 1) > 0.15 or abs(rat2/4.60 - 1) > 0.15 or abs(cm1) > 30 or abs(cm2) > 30
  echo "ERROR ph1=1: an integrator's operating point is off; no phase margin is printed"
  set bad = 1
end
alter @v1tp[acmag]=1
alter @v1tn[acmag]=1
alter @v1tn[acphase]=180
ac dec 20 1 1e9
let tv_d1p1 = -(v(s1p)-v(s1n))/(v(g1p)-v(g1n))
let a_d1p1 = db(abs((v(u1p)-v(u1n))/(v(g1p)-v(g1n))))
let a0_d1p1 = a_d1p1[0]
set pl_d1p1 = $curplot
alter @v1tp[acmag]=0
alter @v1tn[acmag]=0
alter @i1tp[acmag]=1
alter @i1tn[acmag]=1
alter @i1tn[acphase]=180
ac dec 20 1 1e9
let if_d1p1 = -(i(v1tp)-i(v1tn))/2
let ti_d1p1 = (1-if_d1p1)/if_d1p1
let tvv_d1p1 = {$pl_d1p1}.tv_d1p1
let t_d1p1 = (tvv_d1p1*ti_d1p1-1)/(tvv_d1p1+ti_d1p1+2)
let tm_d1p1 = db(t_d1p1)
let tp_d1p1 = 180/pi*cph(t_d1p1)
meas ac fc_d1p1 when tm_d1p1=0
meas ac ph_d1p1 find tp_d1p1 at=fc_d1p1
let pm_d1p1 = 180+ph_d1p1
set pm_d1p1 = "$&pm_d1p1"
set fc_d1p1 = "$&fc_d1p1"
alter @i1tp[acmag]=0
alter @i1tn[acmag]=0
alter @v1tc[acmag]=1
ac dec 20 1 1e9
let tv_c1p1 = -v(c1c)/v(c1g)
set pl_c1p1 = $curplot
alter @v1tc[acmag]=0
alter @i1tc[acmag]=1
ac dec 20 1 1e9
let if_c1p1 = -i(v1tc)
let ti_c1p1 = (1-if_c1p1)/if_c1p1
let tvv_c1p1 = {$pl_c1p1}.tv_c1p1
let t_c1p1 = (tvv_c1p1*ti_c1p1-1)/(tvv_c1p1+ti_c1p1+2)
let tm_c1p1 = db(t_c1p1)
let tp_c1p1 = 180/pi*cph(t_c1p1)
meas ac fc_c1p1 when tm_c1p1=0
meas ac ph_c1p1 find tp_c1p1 at=fc_c1p1
let pm_c1p1 = 180+ph_c1p1
set pm_c1p1 = "$&pm_c1p1"
set fc_c1p1 = "$&fc_c1p1"
alter @i1tc[acmag]=0
alter @v2tp[acmag]=1
alter @v2tn[acmag]=1
alter @v2tn[acphase]=180
ac dec 20 1 1e9
let tv_d2p1 = -(v(s2p)-v(s2n))/(v(g2p)-v(g2n))
let a_d2p1 = db(abs((v(u2p)-v(u2n))/(v(g2p)-v(g2n))))
let a0_d2p1 = a_d2p1[0]
set pl_d2p1 = $curplot
alter @v2tp[acmag]=0
alter @v2tn[acmag]=0
alter @i2tp[acmag]=1
alter @i2tn[acmag]=1
alter @i2tn[acphase]=180
ac dec 20 1 1e9
let if_d2p1 = -(i(v2tp)-i(v2tn))/2
let ti_d2p1 = (1-if_d2p1)/if_d2p1
let tvv_d2p1 = {$pl_d2p1}.tv_d2p1
let t_d2p1 = (tvv_d2p1*ti_d2p1-1)/(tvv_d2p1+ti_d2p1+2)
let tm_d2p1 = db(t_d2p1)
let tp_d2p1 = 180/pi*cph(t_d2p1)
meas ac fc_d2p1 when tm_d2p1=0
meas ac ph_d2p1 find tp_d2p1 at=fc_d2p1
let pm_d2p1 = 180+ph_d2p1
set pm_d2p1 = "$&pm_d2p1"
set fc_d2p1 = "$&fc_d2p1"
alter @i2tp[acmag]=0
alter @i2tn[acmag]=0
alter @v2tc[acmag]=1
ac dec 20 1 1e9
let tv_c2p1 = -v(c2c)/v(c2g)
set pl_c2p1 = $curplot
alter @v2tc[acmag]=0
alter @i2tc[acmag]=1
ac dec 20 1 1e9
let if_c2p1 = -i(v2tc)
let ti_c2p1 = (1-if_c2p1)/if_c2p1
let tvv_c2p1 = {$pl_c2p1}.tv_c2p1
let t_c2p1 = (tvv_c2p1*ti_c2p1-1)/(tvv_c2p1+ti_c2p1+2)
let tm_c2p1 = db(t_c2p1)
let tp_c2p1 = 180/pi*cph(t_c2p1)
meas ac fc_c2p1 when tm_c2p1=0
meas ac ph_c2p1 find tp_c2p1 at=fc_c2p1
let pm_c2p1 = 180+ph_c2p1
set pm_c2p1 = "$&pm_c2p1"
set fc_c2p1 = "$&fc_c2p1"
alter @i2tc[acmag]=0
echo "info p1: dm1 fc $fc_d1p1 pm $pm_d1p1, cm1 fc $fc_c1p1 pm $pm_c1p1, dm2 fc $fc_d2p1 pm $pm_d2p1, cm2 fc $fc_c2p1 pm $pm_c2p1"
if $bad = 0
  set w_pm_dm1 = $pm_d1p2
  if $pm_d1p1 < $pm_d1p2
    set w_pm_dm1 = $pm_d1p1
  end
  echo "pm_dm1_deg = $w_pm_dm1"
  set w_pm_cm1 = $pm_c1p2
  if $pm_c1p1 < $pm_c1p2
    set w_pm_cm1 = $pm_c1p1
  end
  echo "pm_cm1_deg = $w_pm_cm1"
  set w_pm_dm2 = $pm_d2p2
  if $pm_d2p1 < $pm_d2p2
    set w_pm_dm2 = $pm_d2p1
  end
  echo "pm_dm2_deg = $w_pm_dm2"
  set w_pm_cm2 = $pm_c2p2
  if $pm_c2p1 < $pm_c2p2
    set w_pm_cm2 = $pm_c2p1
  end
  echo "pm_cm2_deg = $w_pm_cm2"
end
.endc
.end
