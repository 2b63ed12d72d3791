* settle: INT1 settling to 0.05 % of the full-scale step, with its real next stage (INT2)
* After 2 reset cycles and 12 cycles of steady state (x = 0, y = +1,-1,-1,+1,... so that
* u1 returns to 0 before the step), the step cycle applies x = -FS and y = +1: u1 moves by
* 0.25 (x - y FS) = -0.45 V. t_settle_ns: from the start of P2 to the last time u1 is outside
* +-0.05 % of 0.45 V (0.225 mV) of its value at the end of P2 (3 ns before p2 falls, when p2e
* opens the summing-node switches). Run at input common modes 0.85, 0.90 and 0.95 V (OTA1's
* input common mode moves by 0.9 V - vcm; 12 cycles let it settle to a few mV);
* t_settle_ns is the worst. vsum_min_v: lowest summing-node voltage in the step's P2;
* kick_mv: the largest excursion of u1 the wrong way (up) after P2 starts.
.param vcm=0.9
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd0 vdd 0 {vdd}
* references through 50 ohm
Vrp refp0 0 1.35
Rrp refp0 refp 50
Vrn refn0 0 0.45
Rrn refn0 refn 50
* OTA input and output common modes from bench sources (50 ohm)
Vci vcmi0 0 0.27
Rci vcmi0 vcmi 50
Vco vcmo0 0 0.75
Rco vcmo0 vcmo 50
* vcmfb_ref: replica diode (nfet_01v8 W=2 L=2) fed 1 uA
Iref vdd vref 1u
XMref vref vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias currents from bench sources, 1 uA each
Iib1 vdd ib1 1u
Iib2 vdd ib2 1u
* phases: T = 976.5625 ns, P1 = clk high; p1 5 ns after the clock edge to 5 ns before mid-period,
* p2 5 ns after mid-period to 5 ns before the next edge (10 ns non-overlap), p1e/p2e fall 3 ns
* early; 1.5 ns edges, each through 50 ohm
Vp1 p10 0 PULSE(0 {vdd} 5n 1.5n 1.5n 476.7813n 976.5625n)
Rp1 p10 p1 50
Vp1b p1b0 0 PULSE({vdd} 0 5n 1.5n 1.5n 476.7813n 976.5625n)
Rp1b p1b0 p1_b 50
Vp1e p1e0 0 PULSE(0 {vdd} 5n 1.5n 1.5n 473.7813n 976.5625n)
Rp1e p1e0 p1e 50
Vp1eb p1eb0 0 PULSE({vdd} 0 5n 1.5n 1.5n 473.7813n 976.5625n)
Rp1eb p1eb0 p1e_b 50
Vp2 p20 0 PULSE(0 {vdd} 493.2813n 1.5n 1.5n 476.7813n 976.5625n)
Rp2 p20 p2 50
Vp2b p2b0 0 PULSE({vdd} 0 493.2813n 1.5n 1.5n 476.7813n 976.5625n)
Rp2b p2b0 p2_b 50
Vp2e p2e0 0 PULSE(0 {vdd} 493.2813n 1.5n 1.5n 473.7813n 976.5625n)
Rp2e p2e0 p2e 50
Vp2eb p2eb0 0 PULSE({vdd} 0 493.2813n 1.5n 1.5n 473.7813n 976.5625n)
Rp2eb p2eb0 p2e_b 50
* DAC selects: dp = y AND p2, dn = (NOT y) AND p2, with the y sequence of the run
Vdp dp0 0 PWL(0 0 493.2812n 0 494.7812n {vdd} 971.5625n {vdd} 973.0625n 0 2446.4062n 0 2447.9062n {vdd} 2924.6875n {vdd} 2926.1875n 0 5376.0938n 0 5377.5938n {vdd} 5854.3750n {vdd} 5855.8750n 0 6352.6562n 0 6354.1562n {vdd} 6830.9375n {vdd} 6832.4375n 0 9282.3438n 0 9283.8438n {vdd} 9760.6250n {vdd} 9762.1250n 0 10258.9062n 0 10260.4062n {vdd} 10737.1875n {vdd} 10738.6875n 0 13188.5938n 0 13190.0938n {vdd} 13666.8750n {vdd} 13668.3750n 0 14165.1562n 0 14166.6562n {vdd} 14643.4375n {vdd} 14644.9375n 0)
Rdp dp0 dp 50
Vdpb dpb0 0 PWL(0 {vdd} 493.2812n {vdd} 494.7812n 0 971.5625n 0 973.0625n {vdd} 2446.4062n {vdd} 2447.9062n 0 2924.6875n 0 2926.1875n {vdd} 5376.0938n {vdd} 5377.5938n 0 5854.3750n 0 5855.8750n {vdd} 6352.6562n {vdd} 6354.1562n 0 6830.9375n 0 6832.4375n {vdd} 9282.3438n {vdd} 9283.8438n 0 9760.6250n 0 9762.1250n {vdd} 10258.9062n {vdd} 10260.4062n 0 10737.1875n 0 10738.6875n {vdd} 13188.5938n {vdd} 13190.0938n 0 13666.8750n 0 13668.3750n {vdd} 14165.1562n {vdd} 14166.6562n 0 14643.4375n 0 14644.9375n {vdd})
Rdpb dpb0 dp_b 50
Vdn dn0 0 PWL(0 0 1469.8438n 0 1471.3438n {vdd} 1948.1250n {vdd} 1949.6250n 0 3422.9688n 0 3424.4688n {vdd} 3901.2500n {vdd} 3902.7500n 0 4399.5312n 0 4401.0312n {vdd} 4877.8125n {vdd} 4879.3125n 0 7329.2188n 0 7330.7188n {vdd} 7807.5000n {vdd} 7809.0000n 0 8305.7812n 0 8307.2812n {vdd} 8784.0625n {vdd} 8785.5625n 0 11235.4688n 0 11236.9688n {vdd} 11713.7500n {vdd} 11715.2500n 0 12212.0312n 0 12213.5312n {vdd} 12690.3125n {vdd} 12691.8125n 0)
Rdn dn0 dn 50
Vdnb dnb0 0 PWL(0 {vdd} 1469.8438n {vdd} 1471.3438n 0 1948.1250n 0 1949.6250n {vdd} 3422.9688n {vdd} 3424.4688n 0 3901.2500n 0 3902.7500n {vdd} 4399.5312n {vdd} 4401.0312n 0 4877.8125n 0 4879.3125n {vdd} 7329.2188n {vdd} 7330.7188n 0 7807.5000n 0 7809.0000n {vdd} 8305.7812n {vdd} 8307.2812n 0 8784.0625n 0 8785.5625n {vdd} 11235.4688n {vdd} 11236.9688n 0 11713.7500n 0 11715.2500n {vdd} 12212.0312n {vdd} 12213.5312n 0 12690.3125n 0 12691.8125n {vdd})
Rdnb dnb0 dn_b 50
* reset for the first 2 cycles, released in the gap before P1
Vrst rst0 0 PWL(0 {vdd} 1951.6250n {vdd} 1953.1250n 0)
Rrst rst0 rst 50
Vrstb rstb0 0 PWL(0 0 1951.6250n 0 1953.1250n {vdd})
Rrstb rstb0 rst_b 50
* analog input, common mode vcm, through 1 kohm per side
Vinp inp0 0 PWL(0 {vcm+(0.000000)} 13671.8750n {vcm+(0.000000)} 13673.8750n {vcm+(-0.450000)})
Rinp inp0 inp 1k
Vinn inn0 0 PWL(0 {vcm+(-0.000000)} 13671.8750n {vcm+(-0.000000)} 13673.8750n {vcm+(0.450000)})
Rinn inn0 inn 1k

* INT1 and its real next stage, INT2; INT2 drives the comparator (hiplet_comp, its own next
* stage), whose decisions are not used here: y comes from the bench's dp/dn sources
X1 vdd1 0 inp inn refp refn vcmi vcmo vref ib1 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u1p u1n hiplet_int1
X2 vdd2 0 u1p u1n refp refn vcmi vcmo vref ib2 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ dp dp_b dn dn_b rst rst_b u2p u2n hiplet_int2
* estimated wire loads between the blocks
Cw1p u1p 0 4f
Cw1n u1n 0 4f
Xcmp vdd 0 u2p u2n p1 p2 0 yc dpc dpc_b dnc dnc_b bsc hiplet_comp

.control
set num_threads=1
save v(u1p) v(u1n) v(x1.sump) v(x1.sumn)
set worst = 0
set wvsm = 10
set wkick = -1000
foreach cm 0.85 0.90 0.95
  alterparam vcm=$cm
  reset
  tran 0.2n 14644.438n 0 2n
  let u1 = v(u1p)-v(u1n)
  meas tran ufin find u1 at=14639.438n
  meas tran ustart find u1 at=14165.156n
  let win = (time ge 1.416516e-05) * (time le 1.463944e-05)
  let outb = abs(u1 - ufin) gt 0.225e-3
  let tlast = vecmax(outb * win * time)
  let ts = (tlast - 1.416516e-05)*1e9
  let sm = vecmin(v(x1.sump) + 10*(1-win))
  let sn = vecmin(v(x1.sumn) + 10*(1-win))
  let vsm = sm
  if sn < sm
    let vsm = sn
  end
  let kick = (vecmax(u1*win - 10*(1-win)) - ustart)*1000
  let dstep = (ufin - ustart)
  echo "info vcm $cm: t_settle $&ts ns, step $&dstep V, vsum_min $&vsm V, kick $&kick mV"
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
echo "t_settle_ns = $worst"
echo "vsum_min_v = $wvsm"
echo "kick_mv = $wkick"
.endc
.end
