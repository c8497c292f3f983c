# READ AND LINK
read_liberty $liberty
if {$kit_liberty ne ""} {
    read_liberty $kit_liberty
}
read_verilog $netlist
link_design $top

# CLOCK AND PORTS
create_clock -name clk -period $period [get_ports clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# CELLS
foreach instance [get_cells *] {
    puts "@@ cell [get_full_name $instance] [get_full_name [get_property $instance liberty_cell]]"
}

puts "@@ check_setup"
check_setup -verbose

# CHECKS
# Instance names hold brackets (chain[0].stage), so pins are found from the instance rather than
# by a name pattern.
foreach instance [get_cells *] {
    set cell [get_name [get_property $instance liberty_cell]]
    if {![dict exists $checks $cell]} {
        continue
    }
    foreach pin [get_pins -of_objects $instance] {
        set name [get_property $pin lib_pin_name]
        if {![dict exists $checks $cell $name]} {
            continue
        }
        foreach check [dict get $checks $cell $name] {
            set delay [dict get {setup max hold min} $check]
            foreach edge {rise fall} {
                puts "@@ check [get_full_name $pin] $check $edge"
                report_checks -path_delay $delay -${edge}_to $pin -digits 3
            }
        }
    }
}

# SDF
write_sdf -no_timestamp -no_version $sdf
puts "@@ end"
