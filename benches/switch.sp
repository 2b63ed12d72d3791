Hiplet switch bench: Ron against node voltage for each switch type of the macro
* Supply and temperature come from signoff ({vdd}, the corner's temp).
* 1. hiplet_bootsw (the block itself): clocked at 1.024 MHz with 2 ns edges through 50 ohm;
*    in held at V (0.3 to 1.4 V), out at V + 10 mV; Ron = 10 mV / the mean out current over the
*    last 200 ns of the second on phase (after a real 480 ns off phase).
*    Off leakage: operating point with ph low, in/out at 0/vdd and vdd/0 (worst |i|).
* 2. Plain switches with their gates at the rails (operating point, 10 mV across):
*    NMOS at vcmi (0.25 and 0.3 V) and at refn (0.45 V): nfet_01v8 W = 1 um, L = 0.15 um,
*      gate at vdd, bulk at vss (the size the integrators adopt for vcmi/refn switches);
*    PMOS at refp (1.35 V): pfet_01v8 W = 8 um, L = 0.25 um, gate at vss, n-well at vdd
*      (|Vt| about 1.2 V at ss/-40 C leaves little overdrive at 1.62 V: the width buys Ron;
*      L = 0.25 um because pfet_01v8 at L = 0.15 um leaks about 57 nA per um of width at
*      ff/85 C/1.98 V with Vgs = 0, against about 5 pA per um at L = 0.25 um).
*    Stress, in the same runs: the largest voltage across any device terminal pair of the cell
*    that holds a boosted node (g, ct), read on the cell's labelled inner nets g, gm, ct, cb, x.
*    Exempt, as the plan allows: gate to bulk of the NMOS devices whose gate is g (Msw, Min,
*    Mxb), which exceed vdd only while their channels conduct, and the n-well of ct to the
*    substrate (a well junction, no device's terminals; see blocks/README.md).
*    stress_on: over the second on phase but its edges (1.10 to 1.55 us); stress_edge: over
*    both edges of it and the off phase before it (0.58 to 1.58 us).
* 3. hiplet_bootph (the block itself), the bootstrapped phase of the CMFB's control-side
*    switches, loaded by its next stage: two of those switches (nfet_01v8 W 0.84 um, L 0.15 um,
*    bulk at vss) and the wire to them (14 fF: the drawn first integrator extracts 14.9 and
*    19.4 fF on these nets, about 6 fF of it inside the cell). Clocked as the bootstrapped
*    switch, in the same transients. Two copies:
*    Xbpr, ref at 0.70 V (vcmo's lowest over the corners is 0.71 V): its first switch has its
*      terminals at 0.80 and 0.81 V, the top of the control node's range (the NMOS sinks'
*      balance is 0.61 to 0.69 V over the corners; the switch conducts worst at its highest
*      source level), and Ron_ph = 10 mV / its mean current over the same 200 ns;
*    Xbps, ref at 0.80 V (vcmo's highest is 0.79 V): both switches' terminals at 0.60 V, the
*      lowest control level (vcmfb_ref at ff/85 C); stress as for the bootstrapped switch, the
*      pairs of the cell's devices on its boosted nodes (out, ct) and the switches' gate to
*      their source and drain, read on the cell's labelled inner nets ct, cb, x, gm.
*    Ron_ph and the stress of the last transient (in = 1.4 V; the copies' own levels do not
*    change with it).
* Prints ron_boot_max_ohm, ron_boot_min_ohm, ron_nvcmi_ohm, ron_nrefn_ohm, ron_prefp_ohm
* (the worst of each over its range), ioff_boot_na (the boot switch's worst off leakage),
* stress_on_max_v, stress_on_over_vdd_mv (stress_on_max_v less vdd) and stress_edge_max_v;
* ron_ph_ohm, ph_stress_on_max_v, ph_stress_on_over_vdd_mv and ph_stress_edge_max_v for the
* bootstrapped phase.

* Gear integration: trapezoidal rule leaves a step-to-step ringing in the currents read here
.option method=gear
.param vin=0.9 vout=0.91 phon=1
.param vn=0.3 vp=1.35

VDD vdd 0 {vdd}
Vss vss 0 0

* ---- bootstrapped switch ----
* phase sources (ideal stimulus through 50 ohm, 2 ns edges); phon=0 holds ph low for the
* off-leakage operating point
Vph ph_s 0 pulse(0 {vdd*phon} 100n 2n 2n 478n 976.5625n)
Vphb phb_s 0 pulse({vdd} {vdd*(1-phon)} 100n 2n 2n 478n 976.5625n)
Rph ph_s ph 50
Rphb phb_s ph_b 50
* ph/ph_b wire and driver-input load (a few fF)
Cph ph vss 5f
Cphb ph_b vss 5f
Vbin bin 0 {vin}
Vbout bout 0 {vout}
Xboot vdd vss ph ph_b bin bout hiplet_bootsw

* ---- bootstrapped phase, loaded by two control-side switches and their wire ----
* pc, the other phase (its early phase in the integrators): high inside ph's low time, 10 ns
* from ph's falling edge and 18 ns before its next rise (the clock generator's gaps are 5 to 15
* ns, its early phases 2 to 5 ns ahead), 2 ns edges through 50 ohm
Vpc pc_s 0 pulse({vdd*(1-phon)} {vdd} 590n 2n 2n 464.5625n 976.5625n)
Rpc pc_s pc 50
Cpc pc vss 5f
Vbpr bpr 0 0.70
Xbpr vdd vss ph ph_b pc bpr bpro hiplet_bootph
Cbpr bpro vss 14f
Vbr1 br1 0 0.80
Vbr2 br2 0 0.81
XMbr1 br1 bpro br2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbr2 br1 bpro br1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Vbps bps 0 0.80
Xbps vdd vss ph ph_b pc bps bpso hiplet_bootph
Cbps bpso vss 14f
Vbs1 bs1 0 0.60
XMbs1 bs1 bpso bs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbs2 bs1 bpso bs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- plain NMOS switch (vcmi / refn) ----
Vna na 0 {vn}
Vnb nb 0 {vn+0.01}
XMn na vdd nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- plain PMOS switch (refp) ----
Vpa pa 0 {vp}
Vpb pb 0 {vp-0.01}
XMp pa vss pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

.csparam vddc={vdd}

.control
set num_threads=1
* results are kept in the const plot (let const.x) so that every later analysis sees them
setplot const
let rnv = 0
let rnr = 0
let rpp = 0
let ioff = 0
let rbmax = 0
let rbmin = 1e12
let son = 0
let sedge = 0
let phon = 0
let phedge = 0
let vdds = vddc
* ---- plain switches: operating points ----
foreach v 0.25 0.3
  alterparam vn=$v
  reset
  op
  let r = 0.01/abs(i(Vnb))
  if r > const.rnv
    let const.rnv = r
  end
end
alterparam vn=0.45
reset
op
let const.rnr = 0.01/abs(i(Vnb))
let const.rpp = 0.01/abs(i(Vpb))
* ---- bootstrapped switch: off leakage (ph low), in/out at 0/vdd and vdd/0 ----
alterparam phon=0
alterparam vin=0
alterparam vout=$&vddc
reset
op
let const.ioff = abs(i(Vbout))
alterparam vin=$&vddc
alterparam vout=0
reset
op
let i2 = abs(i(Vbout))
if i2 > const.ioff
  let const.ioff = i2
end
* ---- bootstrapped switch: Ron over 0.3 to 1.4 V (transient, second on phase 1.08-1.56 us,
* after one real off phase has recharged the boot capacitor) ----
alterparam phon=1
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  let vo = $v + 0.01
  alterparam vin=$v
  alterparam vout=$&vo
  reset
  tran 0.5n 1.58u 0 0.05n
  meas tran ib avg i(Vbout) from=1.35u to=1.55u
  let r = 0.01/abs(ib)
  echo "ron_boot_at_$v = $&r"
  if r > const.rbmax
    let const.rbmax = r
  end
  if r < const.rbmin
    let const.rbmin = r
  end
* device terminal pairs on g and ct: Mgc (g-gm drain to source and to its p-well, g-vdd),
* Mct (ct-vdd, g-vdd), Mtg (ct-g, ct-x, g-x), Min and Mxb (g-cb, g-in, g-x), Msw (g-in,
* g-out), Cb (ct-cb)
  let d1 = v(xboot.g) - v(xboot.gm)
  let d2 = v(xboot.g) - v(vdd)
  let d3 = v(xboot.ct) - v(vdd)
  let d4 = v(xboot.ct) - v(xboot.g)
  let d5 = v(xboot.ct) - v(xboot.x)
  let d6 = v(xboot.g) - v(xboot.x)
  let d7 = v(xboot.g) - v(xboot.cb)
  let d8 = v(xboot.g) - v(bin)
  let d9 = v(xboot.g) - v(bout)
  let d10 = v(xboot.ct) - v(xboot.cb)
  foreach pr d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
    meas tran shi max $pr from=1.10u to=1.55u
    meas tran slo min $pr from=1.10u to=1.55u
    meas tran ehi max $pr from=0.58u to=1.58u
    meas tran elo min $pr from=0.58u to=1.58u
    let s = max(abs(shi), abs(slo))
    let e = max(abs(ehi), abs(elo))
    if s > const.son
      let const.son = s
    end
    if e > const.sedge
      let const.sedge = e
    end
  end
end
* ---- bootstrapped phase (the last transient): Ron of Xbpr's first switch; the stress of Xbps:
* Mgc (out-gm, out-vdd), Mct (ct-vdd, out-vdd), Mtg (ct-out, ct-x, out-x), Min and Mxb (out-cb,
* out-ref, out-x), Cb (ct-cb), the switches (out to their source and drain)
meas tran ibp avg i(Vbr2) from=1.35u to=1.55u
let ron_ph_ohm = 0.01/abs(ibp)
let const.phon = 0
let const.phedge = 0
let q1 = v(bpso) - v(xbps.gm)
let q2 = v(bpso) - v(vdd)
let q3 = v(xbps.ct) - v(vdd)
let q4 = v(xbps.ct) - v(bpso)
let q5 = v(xbps.ct) - v(xbps.x)
let q6 = v(bpso) - v(xbps.x)
let q7 = v(bpso) - v(xbps.cb)
let q8 = v(bpso) - v(bps)
let q9 = v(xbps.ct) - v(xbps.cb)
let q10 = v(bpso) - v(bs1)
foreach pr q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
  meas tran shi max $pr from=1.10u to=1.55u
  meas tran slo min $pr from=1.10u to=1.55u
  meas tran ehi max $pr from=0.58u to=1.58u
  meas tran elo min $pr from=0.58u to=1.58u
  let s = max(abs(shi), abs(slo))
  let e = max(abs(ehi), abs(elo))
  if s > const.phon
    let const.phon = s
  end
  if e > const.phedge
    let const.phedge = e
  end
end
let ioff_boot_na = const.ioff*1e9
echo "ron_boot_max_ohm = $&const.rbmax"
echo "ron_boot_min_ohm = $&const.rbmin"
echo "ron_nvcmi_ohm = $&const.rnv"
echo "ron_nrefn_ohm = $&const.rnr"
echo "ron_prefp_ohm = $&const.rpp"
echo "ioff_boot_na = $&ioff_boot_na"
let over = (const.son - const.vdds)*1000
echo "stress_on_max_v = $&const.son"
echo "stress_on_over_vdd_mv = $&over"
echo "stress_edge_max_v = $&const.sedge"
let phover = (const.phon - const.vdds)*1000
echo "ron_ph_ohm = $&ron_ph_ohm"
echo "ph_stress_on_max_v = $&const.phon"
echo "ph_stress_on_over_vdd_mv = $&phover"
echo "ph_stress_edge_max_v = $&const.phedge"
.endc
.end
