* hiplet_cmpre: common-mode preset of one integrator while the phases are gated; see blocks/README.md.
* Parameter lr: the length of the reference sink Mr (sets the pace; 2 for INT1, 16 for INT2).
.subckt hiplet_cmpre vdd vss en clk_en ref outp outn cm params: lr=2

* hold = en AND NOT clk_en: high from en's rise until the sequencer starts the phases, low in
* power-down (en low) and while the phases run. hold = NOR(en_b, clk_en), hold_b =
* NAND(en, clk_en_b), one gate each so that both edges come together. Minimum width (each drives
* about 10 fF: the ph or ph_b pins of two hiplet_bootsw and the pace's gating); L = 0.35 um:
* powered in power-down
XIe1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIe2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIc1 cen_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIc2 cen_b clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NOR: series PMOS at W = 0.84 um for a rise comparable with the NAND's fall
XOa om en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOb hold clk_en om vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOc hold en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOd hold clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAa hold_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAb hold_b cen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAc hold_b en am vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAd am cen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- the pace: a current copied from the bias (ref = vcmfb_ref), so that it scales with Iu
* as vcmi's buffer current does, and is zero until the bias runs (no output moves before vcmi
* is driven)
* Mr: the vcmfb_ref replica unit (W = 2, L = 2: 1.0 uA) at lr = 2; lr = 16 gives about 1/8
XMr rd ref vss vss sky130_fd_pr__nfet_01v8 w=2 l={lr} ad=0.58 as=0.58 pd=4.58 ps=4.58
* Men: the copy flows only while hold is high
XMen pd hold rd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror 1:1 at the PMOS unit (W = 2, L = 2); Mpu holds its gate at vdd while hold is low
XMpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMps g pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu pd hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Md: six units of the limiter (W = 0.42, L = 4) as a diode from g to cm: g sits at cm plus
* the Vgs of one sixth of the copy (about 0.17 uA at tt) per unit. The copy itself charges cm
* from vdd, so the control node reaches the sinks' threshold within about 0.5 us without taking
* that charge from the outputs
XMd1 g g cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2 g g cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd3 g g cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd4 g g cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd5 g g cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd6 g g cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Mgo: g at vss while hold is low, so both limiters are off in power-down and in conversion
XMgo g hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- each output to the CMFB control node while hold is high, through a limiter: one unit
* (W = 0.42, L = 4) with Md's gate and source, so it passes at most one sixth of the copy.
* While the loop holds cm at the sinks' threshold, everything that enters cm (the copy through
* Md and the two limiters' currents, 8/6 of the copy) leaves it through the two Cc, so the outputs
* fall at about (8/6 of the copy) / (2 Cc): INT1 about 1.3 uA / 1 pF at tt, INT2 at lr = 16
* about an eighth of that current over 0.125 pF; no faster than the copy, which is zero until the
* bias runs, so vcmi's buffer (8 Iu) is already driving when the outputs move. Once the outputs
* reach the control node the limiters' Vds is near zero and the OTA's common mode is a diode on
* its own sinks (it settles near vcmfb_ref); the outputs sit about 0.1 V below cm, where the
* copy that Md puts into cm returns through the limiters. The bootstrapped switches isolate the
* path while hold is low (input side on cm, which starts near 0 V, so the boosted gate starts
* near 0.9 vdd, not 1.9 vdd)
XMlp outp g xp vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMln outn g xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp vdd vss hold hold_b cm xp hiplet_bootsw
XSn vdd vss hold hold_b cm xn hiplet_bootsw

.ends hiplet_cmpre
