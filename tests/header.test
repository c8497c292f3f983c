source [file join [file dirname [info script]] common.tcl]

set kit_liberty [whetau::corner::kit_liberty tt_025C_1v80]
set cases [file join $::whetau_root tests cases header]
set dfxtp sky130_fd_sc_hd__dfxtp_2

# KIT HEADER

test header-units {units and load unit of the kit tt Liberty} -body {
    set header [whetau::header::load $kit_liberty]
    list [dict get $header time_unit] [dict get $header voltage_unit] \
        [expr {[lindex [dict get $header capacitive_load_unit] 0] == 1.0}] \
        [lindex [dict get $header capacitive_load_unit] 1] [dict get $header delay_model]
} -result {1ns 1V 1 pf table_lookup}

test header-thresholds {delay and slew thresholds, slew derate} -body {
    set header [whetau::header::load $kit_liberty]
    set values {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend values [expr {[dict get $header $name] + 0}]
    }
    set values
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test header-keys {exactly the header keys, numbers as numbers} -body {
    set header [whetau::header::load $kit_liberty]
    list [lsort [dict keys $header]] [dict get $header library] \
        [expr {[dict get $header nom_voltage] == 1.8}] [dict get $header operating_conditions]
} -result [list [lsort {library delay_model time_unit voltage_unit current_unit pulling_resistance_unit
    leakage_power_unit capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
    slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_process nom_temperature nom_voltage default_operating_conditions
    operating_conditions voltage_map}] sky130_fd_sc_hd__tt_025C_1v80 1 \
    {name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree}]

test header-voltage-map {every voltage_map line} -body {
    set supplies [dict get [whetau::header::load $kit_liberty] voltage_map]
    list [dict size $supplies] [expr {[dict get $supplies VPWR] == 1.8}] [dict get $supplies VGND]
} -result {8 1 0.0}

# KIT GRIDS

test grids-setup {dfxtp_2 D setup index values on both axes} -body {
    set grid [dict get [whetau::header::grids $kit_liberty $dfxtp] {D CLK setup_rising rise_constraint}]
    list [dict get $grid template] [dict get $grid index_1] [dict get $grid index_2]
} -result {vio_3_3_1 {0.01 0.5 1.5} {0.01 0.5 1.5}}

test grids-delay {dfxtp_2 CLK to Q cell_rise is 7 by 7} -body {
    set grid [dict get [whetau::header::grids $kit_liberty $dfxtp] {Q CLK rising_edge cell_rise}]
    set loads [dict get $grid index_2]
    list [llength [dict get $grid index_1]] [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {7 7 0.0005 0.303049}

test grids-pulse-width {a constraint table with one axis has no index_2} -body {
    set grid [dict get [whetau::header::grids $kit_liberty $dfxtp] {CLK CLK min_pulse_width rise_constraint}]
    lsort [dict keys $grid]
} -result {index_1 template}

test grids-pins {pins and directions, no pg pins} -body {
    dict get [whetau::header::grids $kit_liberty $dfxtp] pins
} -result {CLK input D input Q output}

test grids-no-power {internal power tables are not taken} -body {
    set names {}
    foreach key [dict keys [whetau::header::grids $kit_liberty $dfxtp]] {
        if {$key ne "pins"} {
            lappend names [lindex $key 3]
        }
    }
    lsort -unique $names
} -result {cell_fall cell_rise fall_constraint fall_transition rise_constraint rise_transition}

test grids-test-cell {the test_cell pins of a scan flop are not read as the cell's own} -body {
    set grids [whetau::header::grids $kit_liberty sky130_fd_sc_hd__sdfxtp_1]
    list [dict get $grids pins] [dict size $grids]
} -result {{CLK input D input Q output SCD input SCE input} 19}

test grids-fast {a fresh process reads the kit Liberty and one cell in under two seconds} -body {
    set script [file join [whetau::builddir tests] grids-fast.tcl]
    whetau::write_atomic $script [string map [list @ROOT@ $::whetau_root @LIB@ $kit_liberty] {
        lappend auto_path [file join @ROOT@ lib]
        package require whetau
        set first [lindex [time {whetau::header::grids @LIB@ sky130_fd_sc_hd__dfxtp_2}] 0]
        set again [lindex [time {whetau::header::grids @LIB@ sky130_fd_sc_hd__dfxtp_2}] 0]
        puts "$first $again"
    }]
    lassign [exec [info nameofexecutable] $script] first again
    file delete $script
    list [expr {$first < 2e6}] [expr {$again < 1e5}]
} -result {1 1}

# GARBLED AND MISSING INPUTS

test header-missing-time-unit {a missing attribute is named} -body {
    whetau::header::load [file join $cases missing_time_unit.lib]
} -returnCodes error -match glob -result {*missing library attribute time_unit*}

test header-bad-threshold {a threshold that is not a number is named with its text} -body {
    whetau::header::load [file join $cases bad_threshold.lib]
} -returnCodes error -match glob -result {*input_threshold_pct_rise is 'fifty', not a number*}

test header-small-reads {the small case header differs from a good one only by its planted fault} -body {
    set header [whetau::header::load [file join $cases bad_index.lib]]
    list [dict get $header time_unit] [dict get $header capacitive_load_unit] [dict get $header voltage_map]
} -result {1ns {1.0 pf} {VGND 0.0 VPWR 1.8}}

test grids-bad-index {an index that does not parse names cell, pin and table} -body {
    whetau::header::grids [file join $cases bad_index.lib] small_dff
} -returnCodes error -match glob -result {*cell small_dff pin D table rise_constraint: index_2 holds '0.5x00000000'*}

test grids-unknown-cell {a cell not in the file is named} -body {
    whetau::header::grids $kit_liberty sky130_fd_sc_hd__dfxtp_9
} -returnCodes error -match glob -result {*cell sky130_fd_sc_hd__dfxtp_9 not found*}

test header-missing-file {a missing Liberty is named} -body {
    whetau::header::load [file join $cases no_such.lib]
} -returnCodes error -match glob -result {*cannot read Liberty *no_such.lib}

test header-time-unit-not-written {a time_unit Whetau cannot write fails when the header is read} -body {
    whetau::header::load [file join $cases bad_time_unit.lib]
} -returnCodes error -match glob -result {Liberty *bad_time_unit.lib: time_unit '1ks' is not one Whetau writes}

test header-nokit {an unknown kit is named} -body {
    whetau::header::load [whetau::corner::kit_liberty tt_025C_1v80 nokit]
} -returnCodes error -match glob -result {*kit nokit*}

test header-reread {a file changed under the same path is read again} -setup {
    set copy [file join [makeDirectory reread] reread.lib]
    file copy -force [file join $cases bad_index.lib] $copy
} -body {
    set before [dict get [whetau::header::load $copy] time_unit]
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [whetau::read_file $copy]]
    whetau::write_atomic $copy $text
    file mtime $copy [expr {[file mtime $copy] + 2}]
    list $before [dict get [whetau::header::load $copy] time_unit]
} -cleanup {
    removeDirectory reread
} -result {1ns 1ps}

cleanupTests
