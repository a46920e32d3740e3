# Transistor view of the routed register for the regulator's benches
# Run as: MUSTEP_ODB=... MUSTEP_CDL=... openroad -no_init -exit flow/netlist.tcl

# The regulator's top cell wires the register in this order, so any other order fails here.
set ports {ld rst_n sclk sdi sdo trim[0] trim[1] trim[2] trim[3] trim[4] VSS VDD}

read_db $env(MUSTEP_ODB)
write_cdl -masters $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $env(MUSTEP_CDL)

# subcircuit header, continuation lines joined
set file [open $env(MUSTEP_CDL)]
set text [string map [list "\n+" ""] [read $file]]
close $file
if {![regexp -line {^\.SUBCKT mustep_trim (.*)$} $text -> found]} {
    puts stderr "netlist.tcl: no .SUBCKT mustep_trim in $env(MUSTEP_CDL)"
    exit 1
}
if {[join $found] ne [join $ports]} {
    puts stderr "netlist.tcl: ports are '$found', the top cell expects '$ports'"
    exit 1
}
