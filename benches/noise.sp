* noise: in-band input-referred noise of OTA1 in the first integrator, estimated from .noise
* INT1 with its real next stage (INT2), biased by hiplet_bias, every switch static in one phase
* (benches/int_ac.inc: loops closed, break-point sources at 0). ngspice has no periodic noise
* analysis, so the sampled noise is estimated from two .noise runs, one in each phase, on the
* differential summing node (pins sp/sn), which carries the OTA's input-referred noise within the
* loop's bandwidth. By charge balance on the integrator (its summing node is never reset: Cp's
* charge returns each cycle and the P1 sample enters only as a first difference, out of band),
* OTA1's thermal noise referred to x is the P2 sample alone scaled by (Cs + Ct)/Cs, Ct the top
* plate's parasitic: thermal^2 = ((Cs + Ct)/Cs)^2 v2^2 / OSR, with Cs + Ct = Ci (1/b2 - 1/b1) and
* Cs/Ci from the netlist's MIM area (the model takes Cs = a1 Ci from its step). Cp is the summing
* node's parasitic capacitance (OTA gate, junctions, wires); it enters the flicker term.
* Cp/Cs is measured, not assumed, at 10 kHz in each phase: with the differential voltage injection
* at the gates, the feedback factor b = v(s)/v(out) (Ci/(Ci + Cs + Cp') in P2, Ci/(Ci + Cp') in
* P1, Cp' without the gate) and the gate's capacitance Cg from the injection source's current;
* with the differential current injection into the summing nodes, Ci. Then
* Cs + Ct = Ci (1/b2 - 1/b1) and Cp = Ci (1/b1 - 1) + Cg.
* Thermal (every generator but flicker, OTA devices only): the summing node's noise integrated
* from 1 Hz to 1 GHz is sampled at the end of each phase and folds flat into 0 to fs/2; the P2
* sample's in-band part is ((Cs + Ct)/Cs)^2 v2^2/OSR (the P1 sample's is shaped out of band).
* Flicker (OTA devices only): in-band (20 Hz to 4 kHz) and the same in both phases, so it enters
* as ((1+Cp/Cs) f2 - (Cp/Cs) f1)^2. The switches' and the references' noise is the sampled kT/C
* of the plan's budget, not OTA noise, and is left out (a resistor counts as OTA1's unless a
* terminal of it is on a MIM plate: the kick resistors are out, the OTA's degeneration and bias
* resistors in; benches/noise_post.py). The arithmetic is in
* benches/noise_post.py, which prints ota1_thermal_est_uv and ota1_flicker_est_uv (rms, differential,
* in-band; estimates from .noise). Default solver: KLU breaks .noise.
* Operating point check: INT1's supply current over its bias input current within 15 % of
* 0.46 x 62 (26 tail units, 2 x 17 top-source units, the 2 bias branches), and INT1's output
* common mode within 30 mV of vcmo; otherwise the deck prints ERROR and writes no noise file.
.include $ROOT/benches/int_ac.inc
.control
set num_threads=1
set filetype=ascii
set bad = 0
foreach ph 0 1
  alterparam ph1=$ph
  reset
  let rat = 0
  let cmm = 1e3
  op
  let rat = -i(vdd1)/i(vib1)
  let cmm = (0.5*(v(u1p)+v(u1n)) - v(vcmo))*1000
  let rexp = 0.46*62
  echo "info phase ph1=$ph: INT1 supply / bias input $&rat (expected $&rexp), output common mode - vcmo $&cmm mV"
  if abs(rat/rexp - 1) > 0.15 or abs(cmm) > 30
    echo "ERROR phase ph1=$ph: INT1's operating point is off; no noise figure"
    set bad = 1
  else
    alter @v1tp[acmag]=1
    alter @v1tn[acmag]=1
    alter @v1tn[acphase]=180
    ac lin 1 10k 10k
    let w = 2*pi*10e3
    let beta = mag((v(s1p)-v(s1n))/(v(u1p)-v(u1n)))
    let cg = imag(-(i(v1tp)-i(v1tn))/(v(g1p)-v(g1n)))/w
    set beta_s = "$&beta"
    set cg_s = "$&cg"
    alter @v1tp[acmag]=0
    alter @v1tn[acmag]=0
    alter @i1tp[acmag]=1
    alter @i1tn[acmag]=1
    alter @i1tn[acphase]=180
    ac lin 1 10k 10k
    let w = 2*pi*10e3
    let beta = $beta_s
    let cg = $cg_s
    let vs = v(s1p)-v(s1n)
    let vo = v(u1p)-v(u1n)
    let ci = real((2/j(w) - cg*vs)/((vs - vo) + (1/beta - 1)*vs))
    let cgf = cg*1e15
    let cif = ci*1e15
    echo "noisephase ph1=$ph beta = $&beta cg_ff = $&cgf ci_ff = $&cif"
    alter @i1tp[acmag]=0
    alter @i1tn[acmag]=0
    alter @v1tp[acmag]=1
    noise v(s1p,s1n) V1tp dec 20 1 1g 1
    if $ph = 0
      write noise_wide_p2.raw
    else
      write noise_wide_p1.raw
    end
    noise v(s1p,s1n) V1tp dec 20 20 4k 1
    if $ph = 0
      write noise_band_p2.raw
    else
      write noise_band_p1.raw
    end
    alter @v1tp[acmag]=0
  end
end
.endc
.end
