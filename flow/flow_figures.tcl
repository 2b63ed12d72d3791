# Times a routed ORFS design at one Liberty corner, one corner loaded (as sign-off does), and
# counts its antenna violations, appending "key value" lines to $OUT for flow/flow_figures.py.
# Inputs (environment): CORNER (for example ss_n40C_1v60), LIB_DIR (the kit's sky130_fd_sc_hd
# Liberty folder), ODB (6_final.odb), SDC (6_final.sdc, which holds the 5% derate), SPEF (the
# flow's extraction of the routed design), OUT.
# Writes: setup_<corner> and hold_<corner> (worst slack in ns, OpenSTA's worst_slack in the
# Liberty's time unit), setup_warnings_<corner> (check_setup's warnings: untimed parts),
# antenna_nets_<corner> (nets with an antenna violation), and one
# "cell_<corner> <master>" line per instance (for the library leakage).
set c $::env(CORNER)
read_liberty $::env(LIB_DIR)/sky130_fd_sc_hd__$c.lib
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

set out [open $::env(OUT) a]
foreach {key flag} {setup -max hold -min} {
  report_worst_slack $flag -digits 4
  puts $out "${key}_$c [sta::worst_slack $flag]"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
# Anything untimed (an unclocked flip-flop, an input or output without its delay, a loop):
# check_setup's warnings, one line or more each; none is expected.
set check_file $::env(OUT).check_setup_$c
check_setup -verbose > $check_file
set f [open $check_file r]
set warnings [llength [regexp -all -inline -line {^Warning} [read $f]]]
close $f
puts $out "setup_warnings_$c $warnings"

set nets [check_antennas -report_file $::env(OUT).antenna_$c]
puts $out "antenna_nets_$c $nets"
foreach inst [[ord::get_db_block] getInsts] {
  puts $out "cell_$c [[$inst getMaster] getName]"
}
close $out
