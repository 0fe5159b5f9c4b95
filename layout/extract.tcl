# Extraction of one drawn core cell for the benches: the cell flattened, every device
# and every wiring capacitance to its nets, no wire resistance (the core is signed off
# capacitance-only; the 8 mA paths' strap resistance is budgeted by scripts/strap_budget.py).
# Run by mk/layout.mk in the cell's own folder: EXTRACT_GDS, EXTRACT_CELL and EXTRACT_OUT.
crashbackups stop
drc off
set cell $env(EXTRACT_CELL)
if {[catch {
    gds read $env(EXTRACT_GDS)
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $env(EXTRACT_GDS)" }
    load $cell
    select top cell
    # one flat cell, so that every net keeps its top-level label as its name
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract do aliases
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    # every capacitor, however small
    ext2spice cthresh 0
    ext2spice -o $env(EXTRACT_OUT)
} problem]} {
    puts "extract: $problem"
    exit 1
}
puts "extract: wrote $env(EXTRACT_OUT)"
quit -noprompt
