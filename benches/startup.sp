Hiplet bias start-up: en step, supply ramp with en high, and the 1 ms ramp to 1.62 V
* hiplet_bias with its loads: ib1/ib2 into NMOS diodes like the integrators' (nfet_01v8
* W = 2, L = 2, the replica unit), vcmi and vcmo loaded with 1 pF (switched top plates and the
* CMFB capacitors they charge), vcmfb_ref with 0.2 pF, bias_ok with a kit inverter (the
* synchroniser's input). Supply and temperature from signoff.
* Final value: an operating point with en high at full supply, with a .nodeset that puts the
* core in its started state, solved before the transients (never the end of a transient).
* Cases: (a) vdd at {vdd}, en rises at 2 us (2 ns edge, 50 ohm);
*        (b) vdd ramps 0 -> {vdd} in 10 us (1 to 11 us) with en tied high (en follows vdd);
*        (c) vdd ramps 0 -> 1.62 V in 1 ms with en high: bias_ok_early_v = vdd at which bias_ok
*            rises minus vdd at which the replica OTA tail reaches 90% of its final current.
* t_bias_us = worst of (a) from en rising and (b) from the end of the ramp, until ib1 is and
* stays within 5% of the final value; printed only if, in both cases, ib1 ends within 5% of
* that value and bias_ok is high at the end (else a diagnostic line and no t_bias_us).
* Also printed: t_ok_after_en_us and ib1_err_at_ok_pct (case a: when bias_ok rises, and
* ib1's distance from its final value then), t_vcm_5mv_us (case a: until vcmi and vcmo stay
* within 5 mV of the operating point), i_bias_ua (block supply current, started operating point), i_pd_na (block
* supply current with en low, mean of 0.5 to 1.9 us of case a), ib1_ua, vcmi_v, vcmo_v,
* vcmfb_ref_v at the operating point.

* Gear integration: trapezoidal rule leaves a step-to-step ringing in the currents read here
.option method=gear
.param vs0=0 vsend={vdd} trise=10u ens0=0 tdel=1u
.csparam vddc={vdd}

* supply: starts at vs0, ramps to vsend from tdel to tdel+trise (case a: vs0 = vsend)
VDD vdd 0 PWL(0 {vs0} {tdel} {vs0} {tdel+trise} {vsend})
Vss vss 0 0
* en stimulus: en_s = vdd * enc (enc steps 0 -> 1 at 2 us in case a, is 1 throughout in b, c),
* through 50 ohm with a 2 ns edge
VENC enc 0 PWL(0 {ens0} 2u {ens0} 2.002u 1)
BEN en_s 0 V = v(vdd)*v(enc)
REN en_s en 50

XDUT vdd vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc hiplet_bias
* ibc into the clock generator's diode (nfet_01v8 W = 1, L = 1)
XD3 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads: integrators' NMOS diode units, ammeters in their sources
XD1 ib1 ib1 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VM1 m1 vss 0
XD2 ib2 ib2 m2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VM2 m2 vss 0
Cvi vcmi vss 1p
Cvo vcmo vss 1p
Cvf vcmfb_ref vss 0.2p
* wire loads of the outputs' routes to the integrators
Cw1 ib1 vss 10f
Cw2 ib2 vss 10f
XINV bias_ok vss vss vdd vdd bias_ok_l sky130_fd_sc_hd__inv_1

* measurement replica of OTA1's input stage: the block's replica tail and input devices
* (XMrt, XMri) without the headroom margin Rm that the block adds for its detector, gates on
* the block's vgp line and on vcmi, drain into an ammeter at vss; fed from a copy of vdd so
* that i(VDD) stays the block's own current
EREP vddr 0 vdd 0 1
XMRT rsr xdut.vgp vddr vddr sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRI rdr vcmi rsr rsr sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMR rdr vss 0

.nodeset v(xdut.vgn)=0.55 v(xdut.vgp)={vdd-1.0} v(xdut.sn)=0

.control
set num_threads=1
setplot const
let ok = 1
let ifin = 0
let tac = 0
let vcmiop = 0
let vcmoop = 0
* ---- final value: started operating point, en high, full supply ----
alterparam vs0=$&vddc
alterparam ens0=1
reset
op
let const.ifin = i(VM1)
let ibias = -i(VDD)*1e6
let ib1_ua = i(VM1)*1e6
let vcmi_v = v(vcmi)
let vcmo_v = v(vcmo)
let const.vcmiop = v(vcmi)
let const.vcmoop = v(vcmo)
let vcmfb_ref_v = v(vcmfb_ref)
let okop = v(bias_ok)
echo "i_bias_ua = $&ibias"
echo "ib1_ua = $&ib1_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "vcmfb_ref_v = $&vcmfb_ref_v"
echo "bias_ok_op_v = $&okop"

* ---- case a: full supply, en rises at 2 us ----
alterparam ens0=0
reset
tran 10n 30u
let t = time
let err = abs(i(VM1) - const.ifin)/abs(const.ifin)
let viol = (err gt 0.05)*t
let ta = (vecmax(viol) - 2e-6)*1e6
let ea = err[length(err)-1]
let oka = v(bias_ok)[length(t)-1]/v(vdd)[length(t)-1]
* ib1's error when bias_ok rises (last rise): how far the bias still is from its final value
let hia = (v(bias_ok) gt 0.5*v(vdd))
let k = length(t) - 1
let erra = -1
let tok = -1
if hia[k] gt 0.5
  while k gt 0
    if hia[k-1] lt 0.5
      let erra = err[k]*100
      let tok = (t[k] - 2e-6)*1e6
      break
    end
    let k = k - 1
  end
end
echo "t_ok_after_en_us = $&tok"
* vcmi and vcmo: time after en until both stay within 5 mV of their operating-point values
let vviol = ((abs(v(vcmi) - const.vcmiop) gt 5m) + (abs(v(vcmo) - const.vcmoop) gt 5m) gt 0)*t
let tvcm = (vecmax(vviol) - 2e-6)*1e6
echo "t_vcm_5mv_us = $&tvcm"
echo "ib1_err_at_ok_pct = $&erra"
meas tran ipd avg i(VDD) from=0.5u to=1.9u
let i_pd_na = -ipd*1e9
echo "i_pd_na = $&i_pd_na"
echo "case a: settle $&ta us, end error $&ea, bias_ok/vdd at end $&oka"
if ea gt 0.05
  let const.ok = 0
  echo "DIAG case a: ib1 at the end is not within 5% of the operating point"
end
if oka lt 0.9
  let const.ok = 0
  echo "DIAG case a: bias_ok is not high at the end"
end
let const.tac = ta

* ---- case b: supply ramp 0 -> vdd in 10 us, en high ----
alterparam vs0=0
alterparam ens0=1
alterparam trise=10u
reset
tran 10n 40u
let t = time
let err = abs(i(VM1) - const.ifin)/abs(const.ifin)
let viol = (err gt 0.05)*t
let tb = (vecmax(viol) - 11e-6)*1e6
if tb lt 0
  let tb = 0
end
let eb = err[length(err)-1]
let okb = v(bias_ok)[length(t)-1]/v(vdd)[length(t)-1]
echo "case b: settle $&tb us after the ramp, end error $&eb, bias_ok/vdd at end $&okb"
if eb gt 0.05
  let const.ok = 0
  echo "DIAG case b: ib1 at the end is not within 5% of the operating point"
end
if okb lt 0.9
  let const.ok = 0
  echo "DIAG case b: bias_ok is not high at the end"
end
let tbias = tb
if tb lt const.tac
  let tbias = const.tac
end
if const.ok gt 0.5
  echo "t_bias_us = $&tbias"
else
  echo "DIAG t_bias not measured: the bias did not reach its started operating point"
end

* ---- case c: 1 ms ramp to 1.62 V, en high: bias_ok against the replica tail ----
alterparam vsend=1.62
alterparam trise=1m
reset
tran 200n 1.1m
let t = time
let vd = v(vdd)
let itail = abs(i(VMR))
let itf = itail[length(t)-1]
* supply voltage at the first point where the replica tail reaches 90% of its final current
let above = (itail ge 0.9*itf)
let k = 0
let vtail = -1
while k lt length(t)
  if above[k] gt 0.5
    let vtail = vd[k]
    break
  end
  let k = k + 1
end
* supply voltage at bias_ok's first rise (bias_ok above half the supply, once vdd is above
* 0.3 V), provided bias_ok is high at the end: an early pulse that falls again must count,
* so the last rise is not the one to read
let hi = (v(bias_ok) gt 0.5*vd)*(vd gt 0.3)
let k = 0
let vok = -1
if hi[length(t)-1] gt 0.5
  while k lt length(t)
    if hi[k] gt 0.5
      let vok = vd[k]
      break
    end
    let k = k + 1
  end
end
echo "case c: replica tail 90% at vdd = $&vtail V, bias_ok rises at vdd = $&vok V, final tail $&itf A"
if vok gt 0
  if vtail gt 0
    let early = vok - vtail
    echo "bias_ok_early_v = $&early"
  else
    echo "DIAG case c: the replica tail never reached 90% of its final current"
  end
else
  echo "DIAG case c: bias_ok is not high at the end of the 1 ms ramp"
end
.endc
.end
