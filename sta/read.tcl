read_liberty $liberty
if {$kit_liberty ne ""} {
    read_liberty $kit_liberty
}
read_verilog $netlist
link_design $top
