* hiplet_top: the Hiplet macro. Wires the leaf blocks, the co-simulated wake-up sequencer and the
* macro's pins. Not a listed cell: the benches .include this file, and signoff supplies the leaves.
*
* Pins: vdd vss, vinp vinn (analog input, 0.9 V common mode), vrefp vrefn (1.35 V / 0.45 V),
* clk (1.024 MHz), en, bs (bitstream), valid.
*
* The sequencer (rtl/hiplet_seq.sv, built to build/rtl/hiplet_seq.vvp by `make rtl`) runs in
* Icarus through XSPICE d_cosim. Its three inputs are read from the analog nets by adc_bridges at
* mid-supply thresholds; its three outputs enter the analog through kit cells at transistor level
* (sky130_fd_sc_hd buf_2 and inv_1), which stand for the output stages of its flip-flops. The
* input bridges' delays are 10 ps and the output bridges' edges 200 ps, so that the kit cells'
* own delays and edges dominate.

.subckt hiplet_top vdd vss vinp vinn vrefp vrefn clk en bs valid

* ---- clock generator: root gate clk AND en, non-overlapping phases, early phases
Xclk vdd vss clk en clk_en clk_seq p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ibc hiplet_clkgen

* ---- bias: beta-multiplier, start-up, power-down, references and bias_ok
Xbias vdd vss en ib1 ib2 vcmi vcmo vcmfb_ref bias_ok ibc hiplet_bias

* ---- first integrator: input x, output u1; its loop-break pins joined (sp=gp, sn=gn, cmc=cmg)
Xint1 vdd vss vinp vinn vrefp vrefn vcmi vcmo vcmfb_ref ib1
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b u1p u1n
+ s1p s1n s1p s1n c1 c1 hiplet_int1

* ---- common-mode preset of each integrator while the phases are gated (from en's rise until
* clk_en starts the phases): each output tied to its CMFB control node, so that the common-mode
* feedback starts from a held Cc instead of outputs at vdd (blocks/README.md, hiplet_cmpre); the
* pull is paced by a copy of the bias current from vcmfb_ref (lr = 2 for INT1's Cc of 0.5 pF,
* lr = 16, about an eighth of the copy, for INT2's 62.5 fF)
Xpre1 vdd vss en clk_en vcmfb_ref u1p u1n c1 hiplet_cmpre lr=2
Xpre2 vdd vss en clk_en vcmfb_ref u2p u2n c2 hiplet_cmpre lr=16

* ---- second integrator: input u1, output u2; loop-break pins joined
Xint2 vdd vss u1p u1n vrefp vrefn vcmi vcmo vcmfb_ref ib2
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b u2p u2n
+ s2p s2n s2p s2n c2 c2 hiplet_int2

* ---- comparator: y = sign(u2), DAC selects timed by p2, bs = y AND valid
Xcomp vdd vss u2p u2n p1 p2 valid y dp dp_b dn dn_b bs hiplet_comp

* ---- wake-up sequencer, co-simulated
aseq_in [clk_seq en bias_ok] [clk_seq_d en_d bias_ok_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aseq [clk_seq_d en_d bias_ok_d] [clk_en_d int_rst_d valid_d] seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hiplet_seq.vvp"]
aseq_out [clk_en_d int_rst_d valid_d] [clk_en_q int_rst_q valid_q] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
* kit output stages (buf_2 pins: A VGND VNB VPB VPWR X; inv_1: A VGND VNB VPB VPWR Y)
Xbclk clk_en_q vss vss vdd vdd clk_en sky130_fd_sc_hd__buf_2
Xbrst int_rst_q vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
Xirst int_rst_q vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
Xbval valid_q vss vss vdd vdd valid sky130_fd_sc_hd__buf_2

* ---- estimated wire loads of the long nets between blocks (about 0.1 fF/um of metal 1-2)
Cw_p1 p1 vss 8f
Cw_p1b p1_b vss 8f
Cw_p1e p1e vss 8f
Cw_p1eb p1e_b vss 8f
Cw_p2 p2 vss 8f
Cw_p2b p2_b vss 8f
Cw_p2e p2e vss 8f
Cw_p2eb p2e_b vss 8f
Cw_dp dp vss 6f
Cw_dpb dp_b vss 6f
Cw_dn dn vss 6f
Cw_dnb dn_b vss 6f
Cw_rst rst vss 6f
Cw_rstb rst_b vss 6f
Cw_u1p u1p vss 4f
Cw_u1n u1n vss 4f
Cw_u2p u2p vss 3f
Cw_u2n u2n vss 3f
Cw_refp vrefp vss 10f
Cw_refn vrefn vss 10f
Cw_vcmi vcmi vss 6f
Cw_vcmo vcmo vss 6f
Cw_cmr vcmfb_ref vss 6f
.ends hiplet_top
