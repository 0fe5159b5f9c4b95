# ragexc_ctrl to sky130_fd_sc_hd, with paths from CTRL_RTL, CTRL_LIBERTY and CTRL_NETLIST

foreach name {CTRL_RTL CTRL_LIBERTY CTRL_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "synth_ctrl: $name is not set"
        exit 1
    }
}
set rtl $::env(CTRL_RTL)
set liberty $::env(CTRL_LIBERTY)
set netlist $::env(CTRL_NETLIST)

# elaborate
yosys read_liberty -lib $liberty
yosys read_slang $rtl
yosys hierarchy -check -top ragexc_ctrl
yosys synth -top ragexc_ctrl -flatten

# map to the kit
# The lpflow cells carry extra power pins for switched domains, and the probe cells are
# test structures, so neither may be picked here.
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge
yosys setundef -zero
yosys splitnets -ports
yosys check -assert -noinit
yosys stat -liberty $liberty

yosys write_verilog -noattr $netlist
