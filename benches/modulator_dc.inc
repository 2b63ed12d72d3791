* Shared body of the whole-modulator DC benches (dc.sp: +0.5 FS, dcneg.sp: -0.5 FS).
* The including deck sets .param xin (the DC input in units of full scale, FS = 0.9 V
* differential) before including this file.
*
* Sources as the plan's bench: vin through 1 kohm per side, clk with 2 ns edges through 50 ohm,
* VREFP and VREFN through 50 ohm, vdd from {vdd}; bs and valid each drive a kit inverter.
* en rises at 1 us. The figures (t_valid_us, ones_density, i_active_ua, u1cm_v, u2cm_v) are
* measured by benches/measure_dc.inc, which tests/test_dc_measure.py tests on known waveforms.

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
+ v(xdut.vcmo) v(xdut.vcmi) v(vh)

* vh, half the supply, for the control block's stop on valid
Vvh vh 0 {vdd/2}

* trapezoidal rule, device bypass and the KLU solver: about 40% faster than Gear with the default
* solver, with fewer timepoints (30 us of the dc bench at tt: 53 s against 87 s); the figures
* are averages and counts (dc at tt, 2026-12-23: ones density 0.745 with trap, 0.750 with
* Gear, one count of 192 apart)
.options method=trap bypass=1 klu

.control
set num_threads=1
* ngspice lowers trtol from its default 7 to 1 for the whole circuit when XSPICE devices (the
* sequencer's bridges and co-simulation) are present; xtrtol keeps the default: about 3 times
* fewer timepoints (40 us of the dc run at ss: 6540 against 20630, 81 s against 132 s)
set xtrtol=7
* The transient covers what the figures read and no more: it stops where valid rises (by
* 220 us at most), then runs on to one cycle past the last of the 192 counted cycles (benches/
* measure_dc.inc reads to valid + 192.5 cycles) or to 220 us, whichever comes first; a run whose
* valid never rises ends at 220 us and is measured as such. Max step 50 ns: the clock's
* breakpoints set the fine steps at every edge. (Until 2026-12-24 the deck ran to 220 us in every
* case, about 15 us past the last counted cycle: doc/notes/bench-ci-time.md, third step.)
* (The stop on valid is set at 1 us, when en rises, as in the wake bench: at the operating point
* valid may sit near half the supply, where the co-simulated sequencer's outputs start.)
let tclk = 976.5625e-9
stop when time > 1u
tran 5n 220u 0 50n
delete all
stop when v(valid) > v(vh)
stop when time > 220u
resume
let n = length(time) - 1
if v(valid)[n] > v(vh)[n]
  let tend = time[n] + 193.5 * tclk
  delete all
  stop when time > $&tend
  resume
end
write modulator.raw
.endc
.include $ROOT/benches/measure_dc.inc
