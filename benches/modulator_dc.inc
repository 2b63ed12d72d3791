* Shared body of the whole-modulator DC benches (dc.sp: +0.5 FS, dcneg.sp: -0.5 FS).
* The including deck sets .param xin (the DC input in units of full scale, FS = 0.9 V
* differential) before including this file.
*
* Sources as the plan's bench: vin through 1 kohm per side, clk with 2 ns edges through 50 ohm,
* VREFP and VREFN through 50 ohm, vdd from {vdd}; bs and valid each drive a kit inverter.
* en rises at 1 us. Figures:
*   t_valid_us    time from en rising to valid rising
*   ones_density  share of ones in bs over the 192 cycles after valid, sampled in mid-P2
*   i_active_ua   average vdd current over those 192 cycles
*   u1cm_v, u2cm_v  the integrators' output common modes, averaged over those cycles

.include $ROOT/blocks/hiplet_top.spice

.param tclk=976.5625n ten=1u ncount=192
.param vcm_in=0.9 vdiff={xin*0.9}

VDD vdd 0 {vdd}
Vss vss 0 0
* analog input, through 1 kohm per side
Vip vip_s 0 {vcm_in + vdiff/2}
Vin vin_s 0 {vcm_in - vdiff/2}
Rip vip_s vinp 1k
Rin vin_s vinn 1k
* references, through 50 ohm
Vrp vrp_s 0 1.35
Vrn vrn_s 0 0.45
Rrp vrp_s vrefp 50
Rrn vrn_s vrefn 50
* clock, 2 ns edges, through 50 ohm; en through 50 ohm
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
Ren en_s en 50

Xdut vdd vss vinp vinn vrefp vrefn clk en bs valid hiplet_top
* output loads: a kit inverter each
Xlbs bs vss vss vdd vdd bs_l sky130_fd_sc_hd__inv_1
Xlval valid vss vss vdd vdd valid_l sky130_fd_sc_hd__inv_1

.save v(vdd) v(bs) v(valid) v(en) i(VDD) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
+ v(xdut.p1) v(xdut.p2) v(xdut.y) v(xdut.rst) v(xdut.clk_en) v(xdut.bias_ok)
+ v(xdut.vcmo) v(xdut.vcmi)

* trapezoidal rule, device bypass and the KLU solver: about 40% faster than Gear with the default
* solver, with fewer timepoints (30 us of the dc bench at tt: 53 s against 87 s); the figures
* are averages and counts (dc at tt, 2026-12-23: ones density 0.745 with trap, 0.750 with
* Gear, one count of 192 apart)
.options method=trap bypass=1 klu
* max step 50 ns: the clock's breakpoints set the fine steps at every edge
.tran 5n 220u 0 50n

.control
set num_threads=1
run
write modulator.raw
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
