# Routed ragexc_ctrl from its GDS: transistors with junction areas and wiring capacitance, flat

foreach name {FLOW_GDS FLOW_OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "extract: $name is not set"
    exit 1
  }
}

# Magic writes its .ext files into the working folder.
cd $::env(FLOW_OUT)
drc off
gds read $::env(FLOW_GDS)

# Magic makes an empty cell of a name that the GDS lacks and extracts nothing from it.
if { [cellname list exists ragexc_ctrl] == 0 } {
  puts stderr "extract: ragexc_ctrl is not in $::env(FLOW_GDS)"
  exit 1
}
load ragexc_ctrl
select top cell
expand

# capacitance only
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract no adjust
extract all

# flat, every capacitance kept
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -d -o ragexc_ctrl.ext.spice

quit -noprompt
