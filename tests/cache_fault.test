source [file join [file dirname [info script]] common.tcl]

# Two characterisations, each in a fresh process, on a copy of the kit's combined models. Between
# them one model file changes under the same path, so the second must simulate again and differ.
proc characterise_capacitance {models out cache} {
    set saved [expr {[info exists ::env(WHETAU_CACHE)] ? $::env(WHETAU_CACHE) : ""}]
    set ::env(WHETAU_CACHE) $cache
    set status [catch {exec [info nameofexecutable] [file join $::whetau_root bin whetau] characterise \
        -cells dfxtp_2 -steps capacitance -models $models -out $out -jobs 2 2>@1} output]
    set ::env(WHETAU_CACHE) $saved
    if {$status} {
        error "characterisation failed: $output"
    }
    if {![regexp {\((\d+) jobs, (\d+) cached} $output -> jobs cached]} {
        error "no summary line in: $output"
    }
    set lib [whetau::read_file [file join $out whetau_tt_025C_1v80.lib]]
    if {![regexp {pin \("CLK"\).*?rise_capacitance : ([0-9.]+);} $lib -> capacitance]} {
        error "no CLK rise_capacitance in the written Liberty"
    }
    return [list $jobs $cached $capacitance]
}

test cache-fault-model-change {a model file changed under the same path is simulated again} -setup {
    # the corner files reach libs.ref by relative paths, so the copy keeps the kit's layout
    set dir [makeDirectory whetau-cache-fault]
    file mkdir [file join $dir kit libs.tech]
    file copy [file join [whetau::kitdir] libs.tech combined] [file join $dir kit libs.tech combined]
    file link -symbolic [file join $dir kit libs.ref] [file join [whetau::kitdir] libs.ref]
    set models [file join $dir kit libs.tech combined sky130.lib.spice]
} -body {
    lassign [characterise_capacitance $models [file join $dir out1] [file join $dir cache]] jobs1 cached1 c1

    # thicker low-voltage gate oxide, same file
    set path [file join $dir kit libs.tech combined continuous parameters_fet_tt.spice]
    set text [whetau::read_file $path]
    set old "sw_tox_lv_corner = \{4.148e-09"
    set new "sw_tox_lv_corner = \{4.548e-09"
    set changed [expr {[string first $old $text] >= 0}]
    set text [string map [list $old $new] $text]
    set f [open $path w]
    puts -nonewline $f $text
    close $f

    lassign [characterise_capacitance $models [file join $dir out2] [file join $dir cache]] jobs2 cached2 c2
    list $changed $jobs1 $cached1 $jobs2 $cached2 [expr {$c1 != $c2}]
} -cleanup {
    file delete -force $dir
} -result {1 2 0 2 0 1}

cleanupTests
