Hiplet whole modulator in power-down: en low, clock running, transistors
* The row's temperature (85 C) and supplies come from signoff. The deck prints the transient
* average of the vdd current with en low and the clock running (i_analog_ua, which includes the
* kit cells that stand for the sequencer's output stages) from the operating point (the state
* after a long power-down); the post script benches/pd_leakage.py checks that it has settled,
* adds the sequencer's library leakage from the synthesised netlist and the kit's 100 C Liberty
* of the same process, and prints i_pd_ua.

.include $ROOT/blocks/hiplet_top.spice
.param tclk=976.5625n

VDD vdd 0 {vdd}
Vss vss 0 0
Vip vip_s 0 0.9
Vin vin_s 0 0.9
Rip vip_s vinp 1k
Rin vin_s vinn 1k
Vrp vrp_s 0 1.35
Vrn vrn_s 0 0.45
Rrp vrp_s vrefp 50
Rrn vrn_s vrefn 50
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 50

Xdut vdd vss vinp vinn vrefp vrefn clk en bs valid hiplet_top
Xlbs bs vss vss vdd vdd bs_l sky130_fd_sc_hd__inv_1
Xlval valid vss vss vdd vdd valid_l sky130_fd_sc_hd__inv_1

.save i(VDD) v(bs) v(valid)
* max step 20 ns: the clock breakpoints set the fine steps at every edge
* operating point by Newton from the power-down state of the macro's own nets (sequencer
* outputs, bias currents and flag low) with up to 1000 iterations: at ss/85 C/1.98 V the
* default start fails, and gmin stepping lands on a false point (sequencer outputs at
* mid-rail, 0.18 A) whose slow relaxation was read as power-down current. The common-mode
* presets' hold low (en low) and the CMFB control nodes at 0 V likewise: with the presets in the
* macro and no such start, at ss/85 C/1.62 V gmin stepping landed on a point with the presets'
* logic at mid-rail and vcmfb_ref at 0.76 V, which relaxed over the whole run (0.59 uA early,
* 0.34 uA late; doc/notes/pd-false-operating-point-preset.md). The integrators' outputs at vdd
* and vcmi, vcmo and vcmfb_ref at 0 V, as a long power-down leaves them, likewise: with the
* bootstrapped phases in the integrators and no such start, the same corner's gmin stepping
* landed on a point with the outputs at 0.29 V and vcmi at 0.15 V, which relaxed the same way
* (doc/notes/pd-false-operating-point-outputs.md)
.nodeset v(xdut.clk_en)=0 v(xdut.rst)=0 v(xdut.rst_b)={vdd} v(valid)=0 v(xdut.bias_ok)=0
+ v(xdut.clk_seq)=0 v(xdut.ib1)=0 v(xdut.ib2)=0
+ v(xdut.xpre1.hold)=0 v(xdut.xpre1.hold_b)={vdd} v(xdut.xpre2.hold)=0 v(xdut.xpre2.hold_b)={vdd}
+ v(xdut.c1)=0 v(xdut.c2)=0
+ v(xdut.u1p)={vdd} v(xdut.u1n)={vdd} v(xdut.u2p)={vdd} v(xdut.u2n)={vdd}
+ v(xdut.vcmi)=0 v(xdut.vcmo)=0 v(xdut.vcmfb_ref)=0
.options bypass=1 klu itl1=1000
.tran 5n 12u 0 20n

.control
set num_threads=1
run
* average over 7 whole clock cycles (5 T to 12 T), after the power-up transient of the run,
* and over the first and last 3 of them: the post script takes the figure only when those two
* agree (a start away from the operating point still relaxes there);
* each measure starts at +1 so that a failed one prints nothing
let ivdd = 1
let iearly = 1
let ilate = 1
meas tran ivdd avg i(VDD) from=4.8828125u to=11.71875u
meas tran iearly avg i(VDD) from=4.8828125u to=7.8125u
meas tran ilate avg i(VDD) from=8.7890625u to=11.71875u
if ivdd < 1
  let i_analog_ua = -ivdd * 1e6
  echo "i_analog_ua = $&i_analog_ua"
end
if iearly < 1
  let i_early_ua = -iearly * 1e6
  echo "i_early_ua = $&i_early_ua"
end
if ilate < 1
  let i_late_ua = -ilate * 1e6
  echo "i_late_ua = $&i_late_ua"
end
.endc
.end
