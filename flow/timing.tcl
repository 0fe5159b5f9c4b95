# Routed ragexc_ctrl at one corner: RC from the route, the committed SDC, worst slacks

foreach name {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC FLOW_CORNER FLOW_OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# parasitics
# OpenSTA only times with what it reads back from SPEF, so the extraction is written out first.
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# reports
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

# figures, in ns
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e3 } {
    puts stderr "timing: no constrained path at $corner"
    exit 1
  }
}
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts [format "flow_figure setup_slack_ns %.4f" $setup]
puts [format "flow_figure hold_slack_ns %.4f" $hold]
puts "flow_figure electrical_violations $electrical"
