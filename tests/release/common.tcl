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

# index of the brace that closes the group whose head starts at first
proc group_end {text first} {
    set depth 0
    for {set i [string first "\{" $text $first]} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $i
                }
            }
        }
    }
    error "group at $first does not close"
}

proc without_cell {cell text} {
    set first [string first "cell (\"$cell\")" $text]
    if {$first < 0} {
        error "no cell $cell in the Liberty"
    }
    return [string replace $text $first [group_end $text $first]]
}

# the text without one table of the timing group of one type on one pin of a cell
proc without_table {cell pin type table text} {
    set first [string first "cell (\"$cell\")" $text]
    if {$first < 0} {
        error "no cell $cell in the Liberty"
    }
    set cell_end [group_end $text $first]
    set pin_first [string first "pin (\"$pin\")" $text $first]
    if {$pin_first < 0 || $pin_first > $cell_end} {
        error "no pin $pin in $cell"
    }
    set pin_end [group_end $text $pin_first]
    set at $pin_first
    while 1 {
        set timing [string first "timing ()" $text $at]
        if {$timing < 0 || $timing > $pin_end} {
            error "no $type timing on $cell $pin"
        }
        set timing_end [group_end $text $timing]
        if {[string first "timing_type : \"$type\";" [string range $text $timing $timing_end]] >= 0} {
            break
        }
        set at $timing_end
    }
    set table_first [string first "$table (" $text $timing]
    if {$table_first < 0 || $table_first > $timing_end} {
        error "no $table in the $type timing of $cell $pin"
    }
    return [string replace $text $table_first [group_end $text $table_first]]
}

# a copy of the release Liberty under outdir, after an edit that must change it
proc copy_of {name edit} {
    set text [whetau::read_file [release_liberty]]
    set edited [{*}$edit $text]
    if {$edited eq $text} {
        error "the edit of $name left the release Liberty as it was"
    }
    set path [file join $::outdir $name.lib]
    whetau::write_atomic $path $edited
    return $path
}
