# KIT HISTOGRAMS
# The sign-off's reference CSV holds one row per table point of our Liberty and the kit's. Its
# constraint rows are grouped by the off-grid check's arc classes, and each class is reported
# with the median of |own - kit| / |kit| and of |own - kit|. The locked goal bounds the median
# over all points at 25%, which the sign-off judges. A class whose own median lies above that
# figure is named, and only a CSV or report that cannot be read fails.
namespace eval whetau::histogram {
    variable bound 25.0                                     ;# %, the locked goal's figure
    variable relative_edges {0 5 10 15 20 25 35 50 100}     ;# %, each bin holds its lower edge
    variable absolute_edges {0 2 5 10 20 40 80}             ;# ps
    variable header {cell arc timing_type table index own_ps kit_ps}
    variable groups {
        cell_rise delay cell_fall delay rise_transition slew fall_transition slew
        rise_constraint constraint fall_constraint constraint
    }
    variable kinds {{flop data} {reset flop data} scan enable latch {clock gate}}
    variable heading "kit histograms"
    variable closing "end of kit histograms"
}

# READING THE REFERENCE CSV
# One dict a row: line, cell, related, pin, type, table, index, own and kit (ps), absolute (ps),
# relative (%) and group (setup, hold, delay or slew). Constraint rows also hold class. Any row
# that does not parse fails with its line, so a changed format is never read as fewer points.
proc whetau::histogram::read_reference {path} {
    variable header
    variable groups
    if {![file exists $path]} {
        whetau::fail "no reference CSV $path: the sign-off writes it"
    }
    set lines [split [string trimright [whetau::read_file $path] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        whetau::fail "$path line 1: the header is not [join $header ,]: [lindex $lines 0]"
    }
    set cells [whetau::cells::names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            whetau::fail "$where has [llength $fields] fields, not 7: $line"
        }
        lassign $fields cell arc type table index own kit
        if {$cell ni $cells} {
            whetau::fail "$where: cell '$cell' is not in the cell table"
        }
        if {![dict exists $groups $table]} {
            whetau::fail "$where: table '$table' is not one of [join [dict keys $groups] {, }]"
        }
        if {![regexp {^([^-\s]+)-([^-\s]+)$} $arc -> related pin]} {
            whetau::fail "$where: arc '$arc' is not RELATED-PIN"
        }
        if {![regexp {^\d+( \d+)?$} $index]} {
            whetau::fail "$where: index '$index' is not one or two whole numbers"
        }
        if {![whetau::is_number $own] || ![whetau::is_number $kit] || $kit == 0} {
            whetau::fail "$where: own_ps '$own' and kit_ps '$kit' must be numbers, kit_ps not zero"
        }
        set row [dict create line $number cell $cell related $related pin $pin type $type table $table index $index \
            own $own kit $kit absolute [expr {abs($own - $kit)}] relative [expr {100.0 * abs($own - $kit) / abs($kit)}]]
        if {[dict get $groups $table] eq "constraint"} {
            if {![regexp {^(setup|hold)_(rising|falling)$} $type -> check]} {
                whetau::fail "$where: timing type '$type' of a $table table is not a setup or hold type"
            }
            set problem [whetau::histogram::constrained $cell $pin $related $type]
            if {$problem ne ""} {
                whetau::fail "$where: $problem"
            }
            dict set row group $check
            dict set row class [whetau::offgrid::arc_class $cell $pin $type $table]
        } else {
            dict set row group [dict get $groups $table]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        whetau::fail "$path holds no row"
    }
    return $rows
}

# why a constraint row's pin, related pin and type are not in the cell table, or ""
proc whetau::histogram::constrained {cell pin related type} {
    set entries [lmap entry [whetau::cells::get $cell constraints] {
        expr {[dict get $entry pin] eq $pin ? $entry : [continue]}
    }]
    if {![llength $entries]} {
        return "$pin is not a constrained pin of $cell"
    }
    foreach entry $entries {
        if {[dict get $entry related] eq $related && $type in [dict get $entry types]} {
            return ""
        }
    }
    return "$cell has no $type constraint of $pin against $related"
}

proc whetau::histogram::constraints {rows} {
    return [lmap row $rows {expr {[dict exists $row class] ? $row : [continue]}}]
}

# FIGURES
proc whetau::histogram::median {values} {
    set count [llength $values]
    if {$count == 0} {
        whetau::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# the bin of a value: the last edge at or below it, the last bin open above
proc whetau::histogram::bin {value edges} {
    if {$value < [lindex $edges 0]} {
        whetau::fail "histogram: $value lies below the first bin, which starts at [lindex $edges 0]"
    }
    set index 0
    while {$index < [llength $edges] - 1 && $value >= [lindex $edges $index+1]} {
        incr index
    }
    return $index
}

proc whetau::histogram::counts {values edges} {
    set counts [lrepeat [llength $edges] 0]
    foreach value $values {
        set index [whetau::histogram::bin $value $edges]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

proc whetau::histogram::labels {edges} {
    set labels {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "\[$low,$high)"
    }
    lappend labels ">=[lindex $edges end]"
    return $labels
}

# Count, medians, bin counts and the worst point by relative error (the first of equal ones).
proc whetau::histogram::summary {rows} {
    variable relative_edges
    variable absolute_edges
    set worst {}
    foreach row $rows {
        if {![llength $worst] || [dict get $row relative] > [dict get $worst relative]} {
            set worst $row
        }
    }
    set absolute [lmap row $rows {dict get $row absolute}]
    set relative [lmap row $rows {dict get $row relative}]
    return [dict create count [llength $rows] \
        absolute [whetau::histogram::median $absolute] relative [whetau::histogram::median $relative] worst $worst \
        absolute_counts [whetau::histogram::counts $absolute $absolute_edges] \
        relative_counts [whetau::histogram::counts $relative $relative_edges]]
}

# class -> summary over the constraint rows, in the order of kinds, setup before hold, rise
# before fall
proc whetau::histogram::classes {rows} {
    variable kinds
    set grouped {}
    foreach row [whetau::histogram::constraints $rows] {
        dict lappend grouped [dict get $row class] $row
    }
    set order {}
    foreach kind $kinds {
        foreach check {setup hold} {
            foreach edge {rise fall} {
                lappend order "$kind $check $edge"
            }
        }
    }
    set out {}
    foreach class [lsort -command [list whetau::histogram::compare $order] [dict keys $grouped]] {
        dict set out $class [whetau::histogram::summary [dict get $grouped $class]]
    }
    return $out
}

proc whetau::histogram::compare {order a b} {
    return [expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}]
}

# classes whose median relative error lies above the goal's figure, as {class median} items
proc whetau::histogram::above {classes} {
    variable bound
    set out {}
    dict for {class summary} $classes {
        if {[dict get $summary relative] > $bound} {
            lappend out [list $class [dict get $summary relative]]
        }
    }
    return $out
}

# REPORT SECTION
proc whetau::histogram::point_text {row} {
    dict with row {
        return [format "%s %s-%s %s %s (%s), own %.2f ps, kit %.2f ps" [string map {sky130_fd_sc_hd__ ""} $cell] \
            $related $pin $type $table $index $own $kit]
    }
}

# Bars are scaled to the fullest bin of the histogram, and a bin with any point shows one #.
proc whetau::histogram::bars {title counts edges} {
    set most [tcl::mathfunc::max {*}$counts]
    set lines [list "  $title"]
    foreach label [whetau::histogram::labels $edges] count $counts {
        set width [expr {$most ? int(ceil(40.0 * $count / $most)) : 0}]
        lappend lines [string trimright [format "    %-10s %5d %s" $label $count [string repeat # $width]]]
    }
    return $lines
}

proc whetau::histogram::section {path rows classes} {
    variable bound
    variable heading
    variable closing
    variable relative_edges
    variable absolute_edges
    set constraints [whetau::histogram::constraints $rows]
    set lines [list [format "%s: %d constraint points of %s in %d arc classes, each named where its median relative error lies above %.2f%%" \
        $heading [llength $constraints] $path [dict size $classes] $bound]]
    lappend lines [format "  %-24s %6s %10s %9s %8s  %s" "arc class" points "median ps" "median %" "worst %" "worst point"]
    dict for {class summary} $classes {
        set worst [dict get $summary worst]
        lappend lines [format "  %-24s %6d %10.2f %9.2f %8.2f  %s" $class [dict get $summary count] [dict get $summary absolute] \
            [dict get $summary relative] [dict get $worst relative] [whetau::histogram::point_text $worst]]
    }
    set overall [whetau::histogram::summary $constraints]
    lappend lines [format "  %-24s %6d %10.2f %9.2f  (for information, not judged here)" "all constraints" \
        [dict get $overall count] [dict get $overall absolute] [dict get $overall relative]]
    dict for {class summary} $classes {
        lappend lines ""
        lappend lines {*}[whetau::histogram::bars "$class, relative error %" [dict get $summary relative_counts] $relative_edges]
        lappend lines {*}[whetau::histogram::bars "$class, absolute error ps" [dict get $summary absolute_counts] $absolute_edges]
    }
    lappend lines ""
    set above [whetau::histogram::above $classes]
    set named [lmap class $above {format "%s %.2f%%" {*}$class}]
    lappend lines "  arc classes above [format %.2f $bound]%, which the goal applies to all points only: [expr {[llength $above] ? [join $named {, }] : "none"}]"
    lappend lines $closing
    return $lines
}

# The report's text with the section put in place of the one it holds, or added at its end. A
# heading without its closing line, or two sections, fail, because the edit would lose lines.
proc whetau::histogram::replace {path text lines} {
    variable heading
    variable closing
    set old [split [string trimright $text \n] \n]
    set starts [lsearch -all -regexp $old "^${heading}(:|\$)"]
    if {[llength $starts] > 1} {
        whetau::fail "$path holds [llength $starts] $heading sections"
    }
    if {![llength $starts]} {
        return "[join [concat $old $lines] \n]\n"
    }
    set start [lindex $starts 0]
    set end [lsearch -exact -start $start $old $closing]
    if {$end < 0} {
        whetau::fail "$path line [expr {$start + 1}]: the $heading section has no '$closing' line"
    }
    return "[join [concat [lrange $old 0 $start-1] $lines [lrange $old $end+1 end]] \n]\n"
}

# PLOTS
# One gnuplot script and one PNG a class, the relative and absolute histograms side by side.
proc whetau::histogram::script {class summary image} {
    variable relative_edges
    variable absolute_edges
    set lines [list "set terminal png size 900,400" "set output '$image'"]
    foreach name {relative absolute} edges [list $relative_edges $absolute_edges] {
        lappend lines "\$$name << EOD"
        foreach label [whetau::histogram::labels $edges] count [dict get $summary ${name}_counts] {
            lappend lines "\"$label\" $count"
        }
        lappend lines EOD
    }
    lappend lines [format "set multiplot layout 1,2 title '%s, %d points, median %.2f%% and %.2f ps'" \
        $class [dict get $summary count] [dict get $summary relative] [dict get $summary absolute]]
    lappend lines "set style data histograms" "set style fill solid 0.6" "set boxwidth 0.8" "set yrange \[0:*\]" "set ylabel 'points'" \
        "set xtics rotate by -45"
    lappend lines "set title 'relative error (%)'" "plot \$relative using 2:xtic(1) notitle"
    lappend lines "set title 'absolute error (ps)'" "plot \$absolute using 2:xtic(1) notitle"
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

proc whetau::histogram::plots {folder classes} {
    set folder [whetau::histogram::folder $folder]
    set images {}
    dict for {class summary} $classes {
        set name [string map {" " _} $class]
        set script [file join $folder $name.gp]
        set image [file join $folder $name.png]
        whetau::histogram::draw $script $image [whetau::histogram::script $class $summary $image]
        lappend images $image
    }
    return $images
}

proc whetau::histogram::folder {folder} {
    if {[auto_execok gnuplot] eq ""} {
        whetau::fail "histograms: gnuplot is not on PATH, so the plots cannot be made"
    }
    set folder [file normalize $folder]
    if {[string first ' $folder] >= 0} {
        whetau::fail "histograms: the plot folder $folder holds a quote, which the gnuplot script cannot name"
    }
    file mkdir $folder
    return $folder
}

proc whetau::histogram::draw {script image text} {
    file delete -- $image
    whetau::write_atomic $script $text

    # exec fails on any line gnuplot writes to stderr, so a warning fails the plot too
    if {[catch {exec gnuplot $script} message]} {
        whetau::fail "histograms: gnuplot $script failed: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        whetau::fail "histograms: gnuplot $script wrote no $image"
    }
    set f [open $image rb]
    set magic [read $f 8]
    close $f
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        whetau::fail "histograms: $image is not a PNG"
    }
}

# TAU PLOTS
# The points file that whetau tau writes beside its summary holds CELL LOOP EDGE SIDE KIND
# OFFSET_S TIME_S a line, KIND fit or playback. Returns {CELL LOOP EDGE} -> side -> kind ->
# {{offset time} ...}, points in file order.
proc whetau::histogram::read_points {path} {
    if {![file exists $path]} {
        whetau::fail "histograms: no tau points file $path (whetau tau writes it beside its summary, make tau for the sample)"
    }
    set cells [whetau::cells::names]
    set out {}
    set number 0
    foreach line [split [whetau::read_file $path] \n] {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            whetau::fail "$where has [llength $fields] fields, not the 7 of CELL LOOP EDGE SIDE KIND OFFSET_S TIME_S: [whetau::printable $line]"
        }
        lassign $fields cell loop edge side kind offset time
        if {$cell ni $cells} {
            whetau::fail "$where: cell '[whetau::printable $cell]' is not in the cell table"
        }
        if {![dict exists [whetau::cells::get $cell] loops $loop]} {
            whetau::fail "$where: $cell has no loop '[whetau::printable $loop]'"
        }
        foreach {name value known} [list edge $edge {rise fall} side $side {early late} kind $kind {fit playback}] {
            if {$value ni $known} {
                whetau::fail "$where: $name '[whetau::printable $value]' is not [join $known { or }]"
            }
        }
        if {![whetau::is_number $offset] || $offset <= 0 || ![whetau::is_number $time] || $time <= 0} {
            whetau::fail "$where: offset '[whetau::printable $offset]' and time '[whetau::printable $time]' must be positive numbers"
        }
        set keys [list [list $cell $loop $edge] $side $kind]
        set have [expr {[dict exists $out {*}$keys] ? [dict get $out {*}$keys] : {}}]
        foreach point $have {
            if {[lindex $point 0] == $offset} {
                whetau::fail "$where: $cell $loop $edge $side $kind has offset $offset twice"
            }
        }
        dict set out {*}$keys [linsert $have end [list $offset $time]]
    }
    if {![dict size $out]} {
        whetau::fail "histograms: $path holds no tau point"
    }
    dict for {key sides} $out {
        dict for {side kinds} $sides {
            if {![dict exists $kinds fit]} {
                whetau::fail "histograms: $path has playback points of [join $key { }] $side but no fit points"
            }
        }
    }
    return $out
}

# The fit of a side's points, redone with whetau::resolution::fit, or {error REASON} where the
# points do not fit, as for a side that whetau tau left out with a failed fit.
proc whetau::histogram::side_fit {kinds} {
    set points [lsort -real -index 0 [dict get $kinds fit]]
    set offsets [lmap point $points {lindex $point 0}]
    set times [lmap point $points {lindex $point 1}]
    if {[catch {whetau::resolution::fit $offsets $times} fit]} {
        return [dict create error [regsub {^resolution: } $fit {}]]
    }
    return $fit
}

# One PNG per cell, loop and data edge, both sides against log10 of the offset from balance.
# The curve is sampled at 61 offsets over the fit's own range.
proc whetau::histogram::tau_script {key sides image} {
    lassign $key cell loop edge
    set colours {early #1f5fbf late #c0392b}
    set lines [list "set terminal png size 900,600 noenhanced" "set output '$image'"]
    set plots {}
    dict for {side kinds} $sides {
        set colour [dict get $colours $side]
        set fit [whetau::histogram::side_fit $kinds]
        foreach kind {fit playback} {
            if {![dict exists $kinds $kind]} continue
            lappend lines "\$${side}_$kind << EOD"
            foreach point [lsort -real -index 0 [dict get $kinds $kind]] {
                lassign $point d t
                lappend lines [format "%.6f %.6f" [expr {log10($d)}] [expr {$t * 1e12}]]
            }
            lappend lines EOD
        }
        if {[dict exists $fit error]} {
            set reason [string map {' ''} [whetau::printable [dict get $fit error] 60]]
            lappend plots "\$${side}_fit with points pt 7 lc rgb '$colour' title '$side fit points, no fit: $reason'"
        } else {
            lassign [dict get $fit range] low high
            lappend lines "\$${side}_curve << EOD"
            for {set i 0} {$i <= 60} {incr i} {
                set x [expr {log10($low) + $i * (log10($high) - log10($low)) / 60.0}]
                lappend lines [format "%.6f %.6f" $x [expr {[whetau::resolution::predict $fit [expr {10.0 ** $x}]] * 1e12}]]
            }
            lappend lines EOD
            lappend plots "\$${side}_fit with points pt 7 lc rgb '$colour' title '$side fit points'"
            lappend plots [format "\$%s_curve with lines lw 2 lc rgb '%s' title '%s fit: t_n %.2f ps, tau %.2f ps, T0 %.3g s'" \
                $side $colour $side [expr {[dict get $fit t_n] * 1e12}] [expr {[dict get $fit tau] * 1e12}] [dict get $fit T0]]
        }
        if {[dict exists $kinds playback]} {
            lappend plots "\$${side}_playback with points pt 6 ps 2 lc rgb '$colour' title '$side playback'"
        }
    }
    lappend lines "set title '[string map {sky130_fd_sc_hd__ ""} $cell] $loop loop, data $edge: resolution time against offset from balance'" \
        "set xlabel 'log10 offset from balance (s)'" "set ylabel 'resolution time (ps)'" "set grid" "set key bottom left"
    lappend lines "plot [join $plots {, }]"
    return "[join $lines \n]\n"
}

proc whetau::histogram::tau_plots {folder points} {
    set folder [whetau::histogram::folder $folder]
    set images {}
    dict for {key sides} $points {
        lassign $key cell loop edge
        set name "tau_[string map {sky130_fd_sc_hd__ ""} $cell]_${loop}_$edge"
        set script [file join $folder $name.gp]
        set image [file join $folder $name.png]
        whetau::histogram::draw $script $image [whetau::histogram::tau_script $key $sides $image]
        lappend images $image
    }
    return $images
}

# COMMAND
# The section goes into the report and the plots are made before the verdict, so a miss can be
# read in both.
proc whetau::histogram::command {arguments} {
    set options [whetau::parse_options histograms {-reference "" -report "" -plots "" -points ""} $arguments]
    foreach name {-reference -report} {
        if {[dict get $options $name] eq ""} {
            whetau::fail "histograms: $name is required"
        }
    }

    # The tau points are read first, so that a missing or garbled file fails before the report
    # is rewritten.
    set points {}
    if {[dict get $options -points] ne ""} {
        if {[dict get $options -plots] eq ""} {
            whetau::fail "histograms: -points needs -plots, the folder its plots go into"
        }
        set points [whetau::histogram::read_points [dict get $options -points]]
    }
    set report [dict get $options -report]
    if {![file exists $report]} {
        whetau::fail "histograms: no characterise report $report"
    }
    set text [whetau::read_file $report]
    if {![string match "command: *" $text]} {
        whetau::fail "histograms: $report is not a characterise report (its first line is not 'command: ...')"
    }
    set reference [dict get $options -reference]
    set rows [whetau::histogram::read_reference $reference]
    set classes [whetau::histogram::classes $rows]
    if {![dict size $classes]} {
        whetau::fail "histograms: $reference holds no constraint row"
    }
    set lines [whetau::histogram::section $reference $rows $classes]
    whetau::write_atomic $report [whetau::histogram::replace $report $text $lines]
    set images {}
    if {[dict get $options -plots] ne ""} {
        set images [whetau::histogram::plots [dict get $options -plots] $classes]
    }
    if {[dict size $points]} {
        lappend images {*}[whetau::histogram::tau_plots [dict get $options -plots] $points]
    }
    return [dict create text [join $lines \n] classes $classes above [whetau::histogram::above $classes] images $images]
}

proc whetau::histogram::verdict {result} {
    return [dict size [dict get $result classes]]
}
