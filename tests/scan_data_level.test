source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] liberty_table.tcl]

# The SCD tables of sdfxtp_1 in the release Liberty must hold for scan shift with the functional
# D high as well as low. Each point is searched here with SCE=1 and D=1 by the table's own deck,
# the pushout criterion and 0.5 ps resolution, from a bracket 10 ps either side of bilinear
# lookup of the written table, falling back to the window where that does not hold. The written
# table, looked up at the same slews, must lie within 3 ps of the search.
set corner tt_025C_1v80
set cell sky130_fd_sc_hd__sdfxtp_1
set liberty [file join $::whetau_root liberty $corner whetau_$corner.lib]
set cases [file join [file dirname [info script]] cases liberty_table]
set bound 3e-12
set margin 10e-12

# related and constrained slews in ns, off the grids of both tables
set points {
    {hold_rising rise_constraint 0.0636 1.4175}
    {hold_rising rise_constraint 0.3775 0.7488}
    {hold_rising rise_constraint 0.0177 0.1325}
    {hold_rising rise_constraint 1.25 0.3163}
    {setup_rising fall_constraint 0.0789 1.2925}
    {setup_rising fall_constraint 0.4081 0.9575}
    {setup_rising fall_constraint 0.0177 0.0138}
}

test scan-level-judge-limits {just inside 3 ps passes on either side, and just past it fails on either side} -body {
    list [lindex [judge 102.99e-12 100e-12] 1] [lindex [judge 97.01e-12 100e-12] 1] \
        [lindex [judge 103.01e-12 100e-12] 1] [lindex [judge 96.99e-12 100e-12] 1]
} -result {1 1 0 0}

test scan-level-reader-own-pin {the table is the cell's own, by its index values and one value} -body {
    set table [liberty_table [whetau::read_file [file join $cases scan.lib]] scan_cell SCD CLK hold_rising rise_constraint]
    list [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table values] 1 0]
} -result {{0.01 0.5} {0.01 1.5} -0.09}

test scan-level-reader-other-type {a table under another timing type is not taken} -body {
    set table [liberty_table [whetau::read_file [file join $cases scan.lib]] scan_cell SCD CLK setup_rising rise_constraint]
    lindex [dict get $table values] 0
} -result {0.2 0.3}

test scan-level-reader-missing {a missing table fails with its name} -body {
    liberty_table [whetau::read_file [file join $cases scan.lib]] scan_cell SCD CLK hold_rising fall_constraint
} -returnCodes error -result {no fall_constraint in the hold_rising timing of scan_cell SCD}

test scan-level-reader-garbled {a value that is not a number fails} -body {
    liberty_table [whetau::read_file [file join $cases scan_garbled.lib]] scan_cell SCD CLK hold_rising rise_constraint
} -returnCodes error -result {scan_cell SCD hold_rising rise_constraint values: '-0.1O' is not a number}

test scan-level-reader-nan {a value that Tcl reads as a double but is not a number fails} -body {
    set text [string map {{"-0.1, -0.2"} {"NaN, -0.2"}} [whetau::read_file [file join $cases scan.lib]]]
    liberty_table $text scan_cell SCD CLK hold_rising rise_constraint
} -returnCodes error -result {scan_cell SCD hold_rising rise_constraint values: 'NaN' is not a number}

test scan-level-reader-short-row {a row with a value too few fails} -body {
    liberty_table [whetau::read_file [file join $cases scan_short.lib]] scan_cell SCD CLK hold_rising rise_constraint
} -returnCodes error -result {scan_cell SCD hold_rising rise_constraint: a row of 1 values for 2 index_2 values}

# DIRECT SEARCHES
test scan-level-liberty {the release Liberty is there to be read} -body {
    file exists $liberty
} -result 1

set text [expr {[file exists $liberty] ? [whetau::read_file $liberty] : ""}]
set context [whetau::characterise::default_context $cell $corner]
set jobs {}
set written {}
foreach point $points {
    lassign $point type edge x y
    if {[catch {written_at [liberty_table $text $cell SCD CLK $type $edge] $x $y} value]} {
        dict set written $point "lookup failed: $value"
        continue
    }
    set value [expr {$value * 1e-9}]
    dict set written $point $value
    set arc [dict create pin SCD related CLK type $type edge $edge side {SCE 1 D 1} kind change]
    set partner [dict create values [list $value] offset 0.0 margin $margin]
    lappend jobs [dict create id $point deck [whetau::constraint::deck $cell $corner $context $arc $x [list $y] {} {} $partner 1] \
        figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
}
set results [whetau::pool::run $jobs -jobs 2 -cache 1 -label scan-level]

foreach point $points {
    lassign $point type edge x y
    test scan-level-SCD-$type-$edge-$x-$y "sdfxtp_1 SCD $type $edge at $x, $y ns with SCE=1 D=1: written less direct within 3 ps" -body {
        set value [dict get $written $point]
        if {![whetau::is_number $value]} {
            error $value
        }
        set result [dict get $results $point]
        if {[dict get $result status] ne "ok"} {
            error "search failed: [dict get $result message]"
        }
        set direct [lindex [whetau::constraint::point $point [dict get $result figures] 0] 0]
        lassign [judge $value $direct] error verdict
        if {!$verdict} {
            error [format "written %.2f ps, direct %.2f ps, written less direct %+.2f ps" \
                [expr {$value * 1e12}] [expr {$direct * 1e12}] [expr {$error * 1e12}]]
        }
        set verdict
    } -result 1
}

cleanupTests
