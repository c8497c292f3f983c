# READ AND LINK
source [file join [file dirname [info script]] read.tcl]

# CLOCK AND PORTS
# Clocks are propagated, so a path behind the clock gate carries the gate's CLK to GCLK delay.
source [file join [file dirname [info script]] ports.tcl]
set_propagated_clock [all_clocks]

proc driver_of {net} {
    foreach pin [get_pins -of_objects [get_nets $net]] {
        if {[get_property $pin direction] eq "output"} {
            return $pin
        }
    }
    error "net $net has no driving pin"
}

# the cell that drives a clock net, or port for an input port
proc clock_driver {net} {
    foreach pin [get_pins -of_objects [get_nets $net]] {
        if {[get_property $pin direction] eq "output"} {
            set cell [get_cells -of_objects $pin]
            return "[get_full_name $cell] [get_full_name [get_property $cell liberty_cell]] [get_property $pin lib_pin_name]"
        }
    }
    foreach port [get_ports -of_objects [get_nets $net]] {
        if {[get_property $port direction] eq "input"} {
            return "port [get_full_name $port] -"
        }
    }
    error "clock net $net has no driver"
}

puts "@@ units"
report_units

# PATHS
# Each path is named by the net its launch cell drives and the net its capture cell drives.
foreach {name launch_net capture_net checks} $paths {
    set launch_q [driver_of $launch_net]
    set capture_q [driver_of $capture_net]
    set launch [get_cells -of_objects $launch_q]
    set capture [get_cells -of_objects $capture_q]
    set data_pin ""
    foreach pin [get_pins -of_objects [get_nets $launch_net]] {
        if {[get_full_name [get_cells -of_objects $pin]] eq [get_full_name $capture]} {
            set data_pin $pin
        }
    }
    if {$data_pin eq ""} {
        error "path $name: $launch_net does not reach the cell that drives $capture_net"
    }
    puts "@@ path $name [get_full_name $launch] [get_full_name [get_property $launch liberty_cell]] [get_full_name $capture] [get_full_name [get_property $capture liberty_cell]] [get_property $data_pin lib_pin_name]"
    foreach cell [list $launch $capture] role {launch capture} {
        foreach pin [get_pins -of_objects $cell] {
            if {[get_property $pin is_clock]} {
                set net [get_nets -of_objects $pin]
                puts "@@ clock $name $role [get_property $pin lib_pin_name] [get_full_name $net] [clock_driver [get_full_name $net]]"
                report_net -digits 6 [get_full_name $net]
            }
        }
    }
    puts "@@ net $name path"
    report_net -digits 6 $launch_net
    puts "@@ net $name out"
    report_net -digits 6 $capture_net
    foreach check $checks {
        set delay [dict get {setup max hold min} $check]
        foreach edge {rise fall} {
            puts "@@ check $name $check $edge"
            report_checks -from [get_pins -of_objects $launch -filter "is_clock==1"] -${edge}_to $data_pin \
                -path_delay $delay -fields {slew cap} -format full_clock_expanded -digits 6
        }
    }
}
puts "@@ end"
