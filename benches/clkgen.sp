Hiplet clock generator bench: non-overlap gap, early phases, runts, edges, supply current
* hiplet_clkgen with 200 fF on each of its eight phase outputs and 20 fF on clk_seq; clk
* (1.024 MHz, 2 ns edges) and en through 50 ohm; clk_en as the sequencer gives it: rising
* 3 ns after the rising clk edge of cycle 2, falling 3 ns after that of cycle 6 (1 ns edges,
* 50 ohm). en falls in cycle 7 with the clock running; the idle current is averaged over
* cycle 8.
* Prints gap_min_ns, gap_max_ns (p1 falling to p2 rising and p2 falling to p1 rising, at 50%),
* early_min_ns, early_max_ns (p1e/p2e fall ahead of p1/p2, 50%), erise_min_ns (p_e rise
* minus p rise, at 50%: not below zero by more than a few tens of ps means "with or later"),
* edge_max_ns (worst 10-90% edge of the eight outputs), runt (1 if a pulse of p1, p2, p1e or
* p2e above 10% of vdd is shorter than 400 ns, or if any phase pulses outside the burst),
* pd_quiet (1 if every phase stays below 10% of vdd with en low), i_clkgen_ua (cycles 3 to 5, running, loads included),
* i_clkgen_core_ua (the same less 8 x 200 fF x vdd x fclk) and i_clkgen_pd_na (en low).
.param tclk=976.562n

VDD vdd 0 {vdd}
Vss vss 0 0
Vclk clks 0 pulse(0 {vdd} 10n 2n 2n 486.2812n 976.5625n)
Rclk clks clk 50
Vce cens 0 pwl(0 0 1966.6250n 0 1967.6250n {vdd} 5872.8750n {vdd} 5873.8750n 0)
Rce cens clk_en 50
Ven ens 0 pwl(0 {vdd} 7135.9375n {vdd} 7137.9375n 0)
Ren ens en 50
Xdut vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ibc hiplet_clkgen
* the macro's own bias (its ibc output feeds the delay cells); en high from the start, the
* core's started state given to the operating point as the startup bench does; its own
* supply, so that i(VDD) stays the clock generator's
VDDB vddb 0 {vdd}
Xbias vddb vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc hiplet_bias
.nodeset v(xbias.vgn)=0.55 v(xbias.vgp)={vdd-1.0} v(xbias.sn)=0
XDl1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDl2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDl3 vcmfb_ref vcmfb_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL_p1 p1 vss 200f
CL_p1_b p1_b vss 200f
CL_p1e p1e vss 200f
CL_p1e_b p1e_b vss 200f
CL_p2 p2 vss 200f
CL_p2_b p2_b vss 200f
CL_p2e p2e vss 200f
CL_p2e_b p2e_b vss 200f
CL_cs clk_seq vss 20f

.save i(VDD) v(vdd) v(p1) v(p1_b) v(p1e) v(p1e_b) v(p2) v(p2_b) v(p2e) v(p2e_b) v(clk) v(clk_seq) v(clk_en)
* solver: a 1 ns maximum step (the sources' breakpoints and the truncation-error control set
* fine steps at every edge), KLU, truncation error held tighter (trtol 1, reltol 1e-4) than the
* defaults so that the timed edges land within a few ps of a 0.05 ns fixed step
* (doc/notes/bench-block-runtime.md); no bypass (it moved the power-down current by 12%)
.options method=trap klu reltol=1e-4 trtol=1
.tran 0.05n 8789.0625n 0 1n

.control
set num_threads=1
run
meas tran vd find v(vdd) at=5n
let th = 0.5*vd
let t10 = 0.1*vd
let t90 = 0.9*vd
* gaps and early times in cycle 4 (P1 in its first half, P2 in its second)
meas tran t_p1r when v(p1)=$&th rise=1 td=3906.2500n
meas tran t_p1er when v(p1e)=$&th rise=1 td=3906.2500n
meas tran t_p1f when v(p1)=$&th fall=1 td=3906.2500n
meas tran t_p1ef when v(p1e)=$&th fall=1 td=3906.2500n
meas tran t_p2r when v(p2)=$&th rise=1 td=4150.3906n
meas tran t_p2er when v(p2e)=$&th rise=1 td=4150.3906n
meas tran t_p2f when v(p2)=$&th fall=1 td=4150.3906n
meas tran t_p2ef when v(p2e)=$&th fall=1 td=4150.3906n
meas tran t_p1r2 when v(p1)=$&th rise=1 td=4638.6719n
let g12 = (t_p2r - t_p1f) * 1e9
let g21 = (t_p1r2 - t_p2f) * 1e9
let e1 = (t_p1f - t_p1ef) * 1e9
let e2 = (t_p2f - t_p2ef) * 1e9
let er1 = (t_p1er - t_p1r) * 1e9
let er2 = (t_p2er - t_p2r) * 1e9
let gap_min_ns = g12
let gap_max_ns = g21
if g21 lt g12
  let gap_min_ns = g21
  let gap_max_ns = g12
end
let early_min_ns = e1
let early_max_ns = e2
if e2 lt e1
  let early_min_ns = e2
  let early_max_ns = e1
end
let erise_min_ns = er1
if er2 lt er1
  let erise_min_ns = er2
end
* 10-90% edges of every output in cycle 4
let edge_max_ns = 0
let ed_p1_r = 1
meas tran ed_p1_r trig v(p1) val=$&t10 rise=1 td=3906.2500n targ v(p1) val=$&t90 rise=1 td=3906.2500n
if ed_p1_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1_r*1e9
end
let ed_p1_f = 1
meas tran ed_p1_f trig v(p1) val=$&t90 fall=1 td=3906.2500n targ v(p1) val=$&t10 fall=1 td=3906.2500n
if ed_p1_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1_f*1e9
end
let ed_p1b_r = 1
meas tran ed_p1b_r trig v(p1_b) val=$&t10 rise=1 td=3906.2500n targ v(p1_b) val=$&t90 rise=1 td=3906.2500n
if ed_p1b_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1b_r*1e9
end
let ed_p1b_f = 1
meas tran ed_p1b_f trig v(p1_b) val=$&t90 fall=1 td=3906.2500n targ v(p1_b) val=$&t10 fall=1 td=3906.2500n
if ed_p1b_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1b_f*1e9
end
let ed_p1e_r = 1
meas tran ed_p1e_r trig v(p1e) val=$&t10 rise=1 td=3906.2500n targ v(p1e) val=$&t90 rise=1 td=3906.2500n
if ed_p1e_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1e_r*1e9
end
let ed_p1e_f = 1
meas tran ed_p1e_f trig v(p1e) val=$&t90 fall=1 td=3906.2500n targ v(p1e) val=$&t10 fall=1 td=3906.2500n
if ed_p1e_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1e_f*1e9
end
let ed_p1eb_r = 1
meas tran ed_p1eb_r trig v(p1e_b) val=$&t10 rise=1 td=3906.2500n targ v(p1e_b) val=$&t90 rise=1 td=3906.2500n
if ed_p1eb_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1eb_r*1e9
end
let ed_p1eb_f = 1
meas tran ed_p1eb_f trig v(p1e_b) val=$&t90 fall=1 td=3906.2500n targ v(p1e_b) val=$&t10 fall=1 td=3906.2500n
if ed_p1eb_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p1eb_f*1e9
end
let ed_p2_r = 1
meas tran ed_p2_r trig v(p2) val=$&t10 rise=1 td=3906.2500n targ v(p2) val=$&t90 rise=1 td=3906.2500n
if ed_p2_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2_r*1e9
end
let ed_p2_f = 1
meas tran ed_p2_f trig v(p2) val=$&t90 fall=1 td=3906.2500n targ v(p2) val=$&t10 fall=1 td=3906.2500n
if ed_p2_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2_f*1e9
end
let ed_p2b_r = 1
meas tran ed_p2b_r trig v(p2_b) val=$&t10 rise=1 td=3906.2500n targ v(p2_b) val=$&t90 rise=1 td=3906.2500n
if ed_p2b_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2b_r*1e9
end
let ed_p2b_f = 1
meas tran ed_p2b_f trig v(p2_b) val=$&t90 fall=1 td=3906.2500n targ v(p2_b) val=$&t10 fall=1 td=3906.2500n
if ed_p2b_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2b_f*1e9
end
let ed_p2e_r = 1
meas tran ed_p2e_r trig v(p2e) val=$&t10 rise=1 td=3906.2500n targ v(p2e) val=$&t90 rise=1 td=3906.2500n
if ed_p2e_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2e_r*1e9
end
let ed_p2e_f = 1
meas tran ed_p2e_f trig v(p2e) val=$&t90 fall=1 td=3906.2500n targ v(p2e) val=$&t10 fall=1 td=3906.2500n
if ed_p2e_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2e_f*1e9
end
let ed_p2eb_r = 1
meas tran ed_p2eb_r trig v(p2e_b) val=$&t10 rise=1 td=3906.2500n targ v(p2e_b) val=$&t90 rise=1 td=3906.2500n
if ed_p2eb_r*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2eb_r*1e9
end
let ed_p2eb_f = 1
meas tran ed_p2eb_f trig v(p2e_b) val=$&t90 fall=1 td=3906.2500n targ v(p2e_b) val=$&t10 fall=1 td=3906.2500n
if ed_p2eb_f*1e9 gt edge_max_ns
  let edge_max_ns = ed_p2eb_f*1e9
end
* runts: clk_en is high from cycle 2 to the start of cycle 6, so exactly 4 whole P2 pulses
* (cycles 2 to 5) and 4 whole P1 pulses (cycles 3 to 6) are expected. Each of them,
* counted at 10% of vdd, must last 400 ns; before the first expected pulse and after the last
* one every phase must stay below 10% of vdd (an extra or runt pulse there counts as a runt).
let runt = 0
let w_p1_1 = 0
meas tran w_p1_1 trig v(p1) val=$&t10 rise=1 targ v(p1) val=$&t10 fall=1
if w_p1_1 lt 400n
  let runt = 1
end
let w_p1_2 = 0
meas tran w_p1_2 trig v(p1) val=$&t10 rise=2 targ v(p1) val=$&t10 fall=2
if w_p1_2 lt 400n
  let runt = 1
end
let w_p1_3 = 0
meas tran w_p1_3 trig v(p1) val=$&t10 rise=3 targ v(p1) val=$&t10 fall=3
if w_p1_3 lt 400n
  let runt = 1
end
let w_p1_4 = 0
meas tran w_p1_4 trig v(p1) val=$&t10 rise=4 targ v(p1) val=$&t10 fall=4
if w_p1_4 lt 400n
  let runt = 1
end
meas tran pre_p1 max v(p1) from=0 to=2441.4062n
meas tran post_p1 max v(p1) from=6387.6562n to=7135.9375n
if pre_p1 gt t10
  let runt = 1
end
if post_p1 gt t10
  let runt = 1
end
let w_p2_1 = 0
meas tran w_p2_1 trig v(p2) val=$&t10 rise=1 targ v(p2) val=$&t10 fall=1
if w_p2_1 lt 400n
  let runt = 1
end
let w_p2_2 = 0
meas tran w_p2_2 trig v(p2) val=$&t10 rise=2 targ v(p2) val=$&t10 fall=2
if w_p2_2 lt 400n
  let runt = 1
end
let w_p2_3 = 0
meas tran w_p2_3 trig v(p2) val=$&t10 rise=3 targ v(p2) val=$&t10 fall=3
if w_p2_3 lt 400n
  let runt = 1
end
let w_p2_4 = 0
meas tran w_p2_4 trig v(p2) val=$&t10 rise=4 targ v(p2) val=$&t10 fall=4
if w_p2_4 lt 400n
  let runt = 1
end
meas tran pre_p2 max v(p2) from=0 to=2441.4062n
meas tran post_p2 max v(p2) from=6387.6562n to=7135.9375n
if pre_p2 gt t10
  let runt = 1
end
if post_p2 gt t10
  let runt = 1
end
let w_p1e_1 = 0
meas tran w_p1e_1 trig v(p1e) val=$&t10 rise=1 targ v(p1e) val=$&t10 fall=1
if w_p1e_1 lt 400n
  let runt = 1
end
let w_p1e_2 = 0
meas tran w_p1e_2 trig v(p1e) val=$&t10 rise=2 targ v(p1e) val=$&t10 fall=2
if w_p1e_2 lt 400n
  let runt = 1
end
let w_p1e_3 = 0
meas tran w_p1e_3 trig v(p1e) val=$&t10 rise=3 targ v(p1e) val=$&t10 fall=3
if w_p1e_3 lt 400n
  let runt = 1
end
let w_p1e_4 = 0
meas tran w_p1e_4 trig v(p1e) val=$&t10 rise=4 targ v(p1e) val=$&t10 fall=4
if w_p1e_4 lt 400n
  let runt = 1
end
meas tran pre_p1e max v(p1e) from=0 to=2441.4062n
meas tran post_p1e max v(p1e) from=6387.6562n to=7135.9375n
if pre_p1e gt t10
  let runt = 1
end
if post_p1e gt t10
  let runt = 1
end
let w_p2e_1 = 0
meas tran w_p2e_1 trig v(p2e) val=$&t10 rise=1 targ v(p2e) val=$&t10 fall=1
if w_p2e_1 lt 400n
  let runt = 1
end
let w_p2e_2 = 0
meas tran w_p2e_2 trig v(p2e) val=$&t10 rise=2 targ v(p2e) val=$&t10 fall=2
if w_p2e_2 lt 400n
  let runt = 1
end
let w_p2e_3 = 0
meas tran w_p2e_3 trig v(p2e) val=$&t10 rise=3 targ v(p2e) val=$&t10 fall=3
if w_p2e_3 lt 400n
  let runt = 1
end
let w_p2e_4 = 0
meas tran w_p2e_4 trig v(p2e) val=$&t10 rise=4 targ v(p2e) val=$&t10 fall=4
if w_p2e_4 lt 400n
  let runt = 1
end
meas tran pre_p2e max v(p2e) from=0 to=2441.4062n
meas tran post_p2e max v(p2e) from=6387.6562n to=7135.9375n
if pre_p2e gt t10
  let runt = 1
end
if post_p2e gt t10
  let runt = 1
end
* phases quiet with en low
let pd_quiet = 1
meas tran mx_p1 max v(p1) from=7145.9375n to=8789.0625n
if mx_p1 gt t10
  let pd_quiet = 0
end
meas tran mx_p2 max v(p2) from=7145.9375n to=8789.0625n
if mx_p2 gt t10
  let pd_quiet = 0
end
meas tran mx_p1e max v(p1e) from=7145.9375n to=8789.0625n
if mx_p1e gt t10
  let pd_quiet = 0
end
meas tran mx_p2e max v(p2e) from=7145.9375n to=8789.0625n
if mx_p2e gt t10
  let pd_quiet = 0
end
meas tran irun avg i(VDD) from=2929.6875n to=5859.3750n
let i_clkgen_ua = -irun * 1e6
let i_clkgen_core_ua = i_clkgen_ua - 8 * 200e-15 * vd / 976.562e-9 * 1e6
meas tran ipd avg i(VDD) from=7812.5000n to=8789.0625n
let i_clkgen_pd_na = -ipd * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "erise_min_ns = $&erise_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "runt = $&runt"
echo "pd_quiet = $&pd_quiet"
echo "i_clkgen_ua = $&i_clkgen_ua"
echo "i_clkgen_core_ua = $&i_clkgen_core_ua"
echo "i_clkgen_pd_na = $&i_clkgen_pd_na"
.endc
.end
