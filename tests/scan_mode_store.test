source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] liberty_table.tcl]

# The SCE hold rise table of sdfxtp_1 in the release Liberty must hold after a write in scan
# mode, the last shift of a scan test before SCE falls for capture. Each point is searched with
# side state D=0 SCD=1 and Q=1 stored with SCE=1 and SCD=1, by the table's own deck, the pushout
# criterion and 0.5 ps resolution, from a bracket 10 ps either side of bilinear lookup of the
# written table, falling back to the window where that does not hold. The written table, looked
# up at the same slews, must lie within 3 ps of the search.
set corner tt_025C_1v80
set cell sky130_fd_sc_hd__sdfxtp_1
set liberty [file join $::whetau_root liberty $corner whetau_$corner.lib]
set bound 3e-12
set margin 10e-12
set arc [dict create pin SCE related CLK type hold_rising edge rise_constraint side {D 0 SCD 1} kind change \
    store {D 0 SCD 1 SCE 1}]

# related and constrained slews in ns: four grid points and the midpoint between them
set points {
    {0.0329687 0.3775}
    {0.01 0.3775}
    {0.0329687 0.31625}
    {0.01 0.31625}
    {0.0215 0.3469}
}

test scan-store-vector {the deck stores Q=1 with SCE and SCD high, and SCE falls to the arc's level after the storing edge} -body {
    set stimulus [whetau::constraint::stimulus $cell $arc]
    list [dict get $stimulus STATE] [dict get $stimulus LEVELS] [dict get $stimulus DSTORE] [dict get $stimulus PRIOR]
} -result {1 {D 0 SCD 1 SCE 1} 1 0}

test scan-store-liberty {the release Liberty is there to be read} -body {
    file exists $liberty
} -result 1

# DIRECT SEARCHES
set text [expr {[file exists $liberty] ? [whetau::read_file $liberty] : ""}]
set context [whetau::characterise::default_context $cell $corner]
set jobs {}
set written {}
foreach point $points {
    lassign $point x y
    if {[catch {written_at [liberty_table $text $cell SCE CLK hold_rising rise_constraint] $x $y} value]} {
        dict set written $point "lookup failed: $value"
        continue
    }
    set value [expr {$value * 1e-9}]
    dict set written $point $value
    set partner [dict create values [list $value] offset 0.0 margin $margin]
    lappend jobs [dict create id $point deck [whetau::constraint::deck $cell $corner $context $arc $x [list $y] {} {} $partner 1] \
        figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
}
set results [whetau::pool::run $jobs -jobs 2 -cache 1 -label scan-store]

foreach point $points {
    lassign $point x y
    test scan-store-SCE-hold-rise-$x-$y "sdfxtp_1 SCE hold_rising rise_constraint at $x, $y ns after a scan-mode write: written less direct within 3 ps" -body {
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
