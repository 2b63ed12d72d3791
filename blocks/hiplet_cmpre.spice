* hiplet_cmpre: common-mode preset of one integrator while the phases are gated; see blocks/README.md.
.subckt hiplet_cmpre vdd vss en clk_en outp outn cm

* hold = en AND NOT clk_en: high from en's rise until the sequencer starts the phases, low in
* power-down (en low) and while the phases run. hold = NOR(en_b, clk_en), hold_b =
* NAND(en, clk_en_b), one gate each so that both edges come together. Minimum width (each drives
* about 5 fF: the ph or ph_b pins of two hiplet_bootsw); L = 0.35 um: powered in power-down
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

* each output to the CMFB control node while hold is high: the OTA's common mode is then a diode
* on its own sinks (it settles at their balance, near vcmfb_ref), the outputs are tied together,
* and Cc is held at zero volts. Bootstrapped: the node sits near vcmfb_ref, 0.69 V at ss, where
* an NMOS on vdd is at the edge of conduction. Held on for at most the bias start-up and the
* synchroniser (under 10 us): the boost droops about 0.2 V/ms (bootsw-hold-droop.md). Input side
* on cm, which starts near 0 V, so the boosted gate starts near 0.9 vdd, not 1.9 vdd
XSp vdd vss hold hold_b cm outp hiplet_bootsw
XSn vdd vss hold hold_b cm outn hiplet_bootsw

.ends hiplet_cmpre
