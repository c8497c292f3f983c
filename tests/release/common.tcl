source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
source [file join $::whetau_root sta sta.tcl]

# RELEASE LIBERTY
# The corner comes from WHETAU_CORNER. A missing Liberty is not skipped: every test that reads it
# fails with the make target to run.
set corner tt_025C_1v80
if {[info exists ::env(WHETAU_CORNER)] && $::env(WHETAU_CORNER) ne ""} {
    set corner $::env(WHETAU_CORNER)
}

proc release_liberty {} {
    set path [whetau::builddir release $::corner whetau_$::corner.lib]
    if {![file exists $path]} {
        error "the release Liberty $path is missing: run make release CORNERS=$::corner first"
    }
    return $path
}

# The tables the release's off-grid check left out of its Liberty, from its report, as the timing
# checks name them: {CELL PIN setup|hold rise|fall} items.
proc release_left_out {} {
    set path [whetau::builddir release $::corner whetau_$::corner.report]
    if {![file exists $path]} {
        error "the release report $path is missing: run make release CORNERS=$::corner first"
    }
    set out {}
    foreach line [split [whetau::read_file $path] \n] {
        if {[regexp {^off-grid miss, left out of the Liberty: (\S+) (\S+) \S+ (setup|hold)_\S+ (rise|fall)_constraint } $line -> cell pin check edge]} {
            lappend out [list $cell $pin $check $edge]
        }
    }
    return $out
}

source [file join $::whetau_root tests liberty_edit.tcl]

# a copy of the release Liberty under outdir, after an edit that must change it
proc copy_of {name edit} {
    edited_liberty [release_liberty] $::outdir $name $edit
}
