package require Tcl 8.6
package provide whetau 0.1

namespace eval whetau {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

foreach part {util corner cells grids header netlist deck cache pool constraint delay capacitance offgrid histogram liberty characterise release paths resolution mtbf balance slave tau} {
    set path [file join $whetau::libdir $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path
