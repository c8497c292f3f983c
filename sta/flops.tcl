# READ AND LINK
source [file join [file dirname [info script]] read.tcl]

# CLOCK AND PORTS
source [file join [file dirname [info script]] ports.tcl]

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
