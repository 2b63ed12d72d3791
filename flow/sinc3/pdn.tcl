# Power grid of the sinc3 decimator: the platform's stock sky130hd standard-cell grid
# ($FLOW_HOME/platforms/sky130hd/pdn.tcl, the same straps and connections), with the power net
# named vdd_dec (the decimator's own switched supply) and the ground vss. No macros.
add_global_connection -net {vdd_dec} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {vdd_dec} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_voltage_domain -name {CORE} -power {vdd_dec} -ground {vss}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
