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

# the text without the timing group of one type on one pin of a cell, or without one table of it
proc without_timing {cell pin type table text} {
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
    if {$table eq ""} {
        return [string replace $text $timing $timing_end]
    }
    set table_first [string first "$table (" $text $timing]
    if {$table_first < 0 || $table_first > $timing_end} {
        error "no $table in the $type timing of $cell $pin"
    }
    return [string replace $text $table_first [group_end $text $table_first]]
}

# a copy of a Liberty under outdir, after an edit that must change it
proc edited_liberty {source outdir name edit} {
    set text [whetau::read_file $source]
    set edited [{*}$edit $text]
    if {$edited eq $text} {
        error "the edit of $name left $source as it was"
    }
    set path [file join $outdir $name.lib]
    whetau::write_atomic $path $edited
    return $path
}
