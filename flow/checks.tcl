# Routed ragexc_ctrl: antenna and open-net counts, and the block as CDL on the kit's cells

foreach name {FLOW_ODB FLOW_MASTERS FLOW_CDL} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "checks: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)

set antennas [check_antennas]

# A signal net with more than one pin and no wire is an open left by the router.
set open 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "checks: net [$net getName] has no wire"
    incr open
  }
}

write_cdl -masters $::env(FLOW_MASTERS) $::env(FLOW_CDL)

puts "flow_figure antenna_violations $antennas"
puts "flow_figure open_nets $open"
