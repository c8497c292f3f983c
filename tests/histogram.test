source [file join [file dirname [info script]] common.tcl]

set whetau [file join $::whetau_root bin whetau]
set cases [file join [file dirname [info script]] cases histogram]
set scratch [makeDirectory histogram]

proc case {name} {
    file join $::cases $name
}

proc rows {name} {
    whetau::histogram::read_reference [case $name]
}

# a scratch copy of a case report, which the command may rewrite
proc report {name} {
    set path [file join $::scratch $name]
    file copy -force [case $name] $path
    return $path
}

# exit code and output of bin/whetau histograms, the environment changed for the one call
proc histograms {arguments {environment {}}} {
    set saved {}
    foreach {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set code [catch {exec [info nameofexecutable] $::whetau histograms {*}$arguments 2>@1} output]
    dict for {name value} $saved {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset ::env($name)
        }
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code $output]
}

proc figures {classes} {
    set out {}
    dict for {class summary} $classes {
        lappend out $class [dict get $summary count] [format %.2f [dict get $summary absolute]] [format %.2f [dict get $summary relative]]
    }
    return $out
}

# READING THE REFERENCE CSV
test read-rows {a constraint row gives cell, pin, class and both errors, a delay row its group} -body {
    lassign [rows bound.csv] first
    set last [lindex [rows bound.csv] end]
    list [dict get $first cell] [dict get $first pin] [dict get $first related] [dict get $first class] \
        [dict get $first own] [dict get $first kit] [format %.2f [dict get $first absolute]] [format %.2f [dict get $first relative]] \
        [dict get $last group] [dict exists $last class]
} -result {sky130_fd_sc_hd__dfxtp_2 D CLK {flop data setup rise} 110 100 10.00 10.00 delay 0}

test read-negative {the relative error of negative values is taken against |kit|} -body {
    set row [lindex [rows bound.csv] 6]
    list [dict get $row class] [format %.2f [dict get $row absolute]] [format %.2f [dict get $row relative]]
} -result {{flop data hold rise} 10.00 10.00}

test read-groups {setup, hold, delay and slew groups for the release medians} -body {
    list [lsort -unique [lmap row [rows bound.csv] {dict get $row group}]] [lmap row [rows delays.csv] {dict get $row group}]
} -result {{delay hold setup} {delay slew}}

test read-latch {falling setup and hold are setup and hold, combinational and clear tables delays and slews} -body {
    set rows [rows latch.csv]
    list [lmap row $rows {dict get $row group}] [lmap row [whetau::histogram::constraints $rows] {dict get $row class}]
} -result {{setup hold delay slew} {{latch setup rise} {latch hold fall}}}

test read-recovery {a constraint table of neither setup nor hold fails} -body {
    rows recovery.csv
} -returnCodes error -match glob -result {*recovery.csv line 2: timing type 'recovery_rising' of a rise_constraint table is not a setup or hold type}

test read-missing {a missing CSV fails} -body {
    whetau::histogram::read_reference [file join $scratch no_such.csv]
} -returnCodes error -match glob -result {no reference CSV *no_such.csv: the sign-off writes it}

test read-header {a CSV with other columns fails on line 1} -body {
    rows header.csv
} -returnCodes error -match glob -result {*header.csv line 1: the header is not cell,arc,timing_type,table,index,own_ps,kit_ps: cell,arc,table,own_ps,kit_ps}

test read-short {a row with a missing field fails with its line} -body {
    rows short.csv
} -returnCodes error -match glob -result {*short.csv line 3 has 6 fields, not 7: *}

test read-garbled {a garbled number fails with its line} -body {
    rows garbled.csv
} -returnCodes error -match glob -result {*garbled.csv line 3: own_ps '1l0' and kit_ps '100' must be numbers, kit_ps not zero}

test read-nan {a value of nan fails} -body {
    rows nan.csv
} -returnCodes error -match glob -result {*nan.csv line 2: own_ps 'nan' and kit_ps '100' must be numbers, kit_ps not zero}

test read-zero-kit {a kit value of zero fails} -body {
    rows zero_kit.csv
} -returnCodes error -match glob -result {*zero_kit.csv line 2: own_ps '1' and kit_ps '0' must be numbers, kit_ps not zero}

test read-unknown-cell {a cell outside the cell table fails} -body {
    rows unknown_cell.csv
} -returnCodes error -match glob -result {*unknown_cell.csv line 2: cell 'sky130_fd_sc_hd__dfxtp_4' is not in the cell table}

test read-unconstrained {a constraint on a pin that is not constrained fails} -body {
    rows unconstrained.csv
} -returnCodes error -match glob -result {*unconstrained.csv line 3: Q is not a constrained pin of sky130_fd_sc_hd__dfxtp_2}

test read-other-related {a constraint against another related pin fails} -body {
    rows other_related.csv
} -returnCodes error -match glob -result {*other_related.csv line 2: sky130_fd_sc_hd__dlxtp_1 has no setup_falling constraint of D against CLK}

test read-unknown-table {a table name the sign-off does not write fails} -body {
    rows unknown_table.csv
} -returnCodes error -match glob -result {*unknown_table.csv line 2: table 'rise_power' is not one of *}

test read-header-only {a CSV with only its header fails} -body {
    rows header_only.csv
} -returnCodes error -match glob -result {*header_only.csv holds no row}

# MEDIANS AND BINS
test median-odd {the median of three unequal values in both orders} -body {
    list [whetau::histogram::median {1.0 9.0 4.0}] [whetau::histogram::median {9.0 4.0 1.0}]
} -result {4.0 4.0}

test median-even {the median of four unequal values in both orders is the mean of the middle two} -body {
    list [whetau::histogram::median {1.0 2.0 10.0 4.0}] [whetau::histogram::median {10.0 4.0 2.0 1.0}]
} -result {3.0 3.0}

test median-none {a median of no values fails} -body {
    whetau::histogram::median {}
} -returnCodes error -result {median of no values}

test bins-relative-edges {a value on an edge goes into the bin above it} -body {
    lmap value {0 4.999 5 24.999 25 99.999 100 1000} {whetau::histogram::bin $value $whetau::histogram::relative_edges}
} -result {0 0 1 4 5 7 8 8}

test bins-absolute-edges {the absolute bins at their edges} -body {
    lmap value {0 1.999 2 79.999 80} {whetau::histogram::bin $value $whetau::histogram::absolute_edges}
} -result {0 0 1 5 6}

test bins-counts {counts per bin, the last one open} -body {
    whetau::histogram::counts {0 4.99 5 25 100 1000 0.5} $whetau::histogram::relative_edges
} -result {3 1 0 0 0 1 0 0 2}

test bins-below {a value below the first edge fails} -body {
    whetau::histogram::bin -1 $whetau::histogram::absolute_edges
} -returnCodes error -result {histogram: -1 lies below the first bin, which starts at 0}

test bins-labels {labels name each bin with its lower edge inside} -body {
    whetau::histogram::labels {0 2 5}
} -result {{[0,2)} {[2,5)} >=5}

# CLASSES AND THE BOUND
test classes-figures {count and medians per class, in kind, check and edge order} -body {
    figures [whetau::histogram::classes [rows bound.csv]]
} -result {{flop data setup rise} 3 25.01 25.01 {flop data setup fall} 3 25.01 25.01 {flop data hold rise} 3 24.99 24.99 {flop data hold fall} 3 24.99 24.99 {latch setup rise} 1 25.00 25.00}

test classes-bound {medians of 25.01% above and below the kit are named, 24.99% and 25% are not} -body {
    lmap class [whetau::histogram::above [whetau::histogram::classes [rows bound.csv]]] {
        list [lindex $class 0] [format %.2f [lindex $class 1]]
    }
} -result {{{flop data setup rise} 25.01} {{flop data setup fall} 25.01}}

test classes-none {delay and slew rows give no class} -body {
    dict size [whetau::histogram::classes [rows delays.csv]]
} -result 0

# worst.csv: relative errors 20 (40 ps), 40 (4 ps) and 5 (5 ps), so the worst by relative
# error is not the worst by absolute error
proc worst_index {rows} {
    dict get [dict get [whetau::histogram::classes $rows] {flop data setup rise} worst] index
}

test worst-in-order {the worst point by relative error, file order} -body {
    worst_index [rows worst.csv]
} -result {0 1}

test worst-reversed {the worst point by relative error, reversed order} -body {
    worst_index [lreverse [rows worst.csv]]
} -result {0 1}

test worst-tie {of two equal worst points the first is taken} -body {
    set rows [rows worst.csv]
    set copy [dict replace [lindex $rows 1] index {2 2}]
    list [worst_index [concat $rows [list $copy]]] [worst_index [concat [list $copy] $rows]]
} -result {{0 1} {2 2}}

# REPORT SECTION
test section-lines {the section opens with its heading, names the worst point and closes} -body {
    set rows [rows bound.csv]
    set lines [whetau::histogram::section bound.csv $rows [whetau::histogram::classes $rows]]
    list [lindex $lines 0] [lindex $lines 2] [lsearch -inline -glob $lines "  all constraints*"] [lindex $lines end-1] [lindex $lines end]
} -result {{kit histograms: 13 constraint points of bound.csv in 5 arc classes, each named where its median relative error lies above 25.00%} {  flop data setup rise          3      25.01     25.01    90.00  dfxtp_2 CLK-D setup_rising rise_constraint (0 2), own 190.00 ps, kit 100.00 ps} {  all constraints              13      25.00     25.00  (for information, not judged here)} {  arc classes above 25.00%, which the goal applies to all points only: flop data setup rise 25.01%, flop data setup fall 25.01%} {end of kit histograms}}

test section-bars {a histogram gives each bin's count and a bar scaled to the fullest bin} -body {
    whetau::histogram::bars title {4 1 0} {0 2 5}
} -result {{  title} {    [0,2)          4 ########################################} {    [2,5)          1 ##########} {    >=5            0}}

test section-added {the section is added after the report's lines, which stay as they were} -body {
    set path [report sample.report]
    set before [whetau::read_file $path]
    lassign [histograms [list -reference [case worst.csv] -report $path]] code output
    set text [whetau::read_file $path]
    list $code [string equal [string range $text 0 [string length $before]-1] $before] \
        [expr {[string first "kit histograms: 3 constraint points" $text] == [string length $before]}] [string match "*\nend of kit histograms\n" $text]
} -result {0 1 1 1}

test section-replaced {a second run replaces the section rather than doubling it} -body {
    set path [report sample.report]
    histograms [list -reference [case bound.csv] -report $path]
    histograms [list -reference [case worst.csv] -report $path]
    set lines [split [whetau::read_file $path] \n]
    list [llength [lsearch -all -glob $lines "kit histograms:*"]] [llength [lsearch -all -exact $lines "end of kit histograms"]] \
        [lsearch -inline -glob $lines "kit histograms:*"]
} -match glob -result {1 1 {kit histograms: 3 constraint points of */tests/cases/histogram/worst.csv in 1 arc classes, each named where its median relative error lies above 25.00%}}

test section-in-place {a section inside the report is replaced where it stands} -body {
    set path [report stale.report]
    histograms [list -reference [case worst.csv] -report $path]
    set lines [split [string trimright [whetau::read_file $path] \n] \n]
    list [lindex $lines 1] [string match "kit histograms: 3 *" [lindex $lines 2]] [lindex $lines end-1] [lindex $lines end] \
        [llength [lsearch -all -glob $lines "*90.00%"]]
} -result {{commit: 0123456789ab} 1 {end of kit histograms} {off-grid check: 2 tables, 8 points, bound 3.00 ps, 0 tables miss} 0}

test section-unclosed {a section without its closing line fails and leaves the report as it was} -body {
    set path [report unclosed.report]
    list [histograms [list -reference [case worst.csv] -report $path]] [string equal [whetau::read_file $path] [whetau::read_file [case unclosed.report]]]
} -match glob -result {{1 {whetau: *unclosed.report line 2: the kit histograms section has no 'end of kit histograms' line}} 1}

# COMMAND
test command-pass {classes at or below 25% print the section and exit 0} -body {
    lassign [histograms [list -reference [case worst.csv] -report [report sample.report]]] code output
    list $code [lindex [split $output \n] end]
} -result {0 {end of kit histograms}}

test command-above {a class above 25% is named in the report and the output, and the command exits 0} -body {
    set path [report sample.report]
    lassign [histograms [list -reference [case bound.csv] -report $path]] code output
    list $code [lindex [split $output \n] end] [string match "*arc classes above 25.00%, which the goal applies to all points only: flop data setup rise 25.01%, flop data setup fall 25.01%*" [whetau::read_file $path]]
} -result {0 {end of kit histograms} 1}

test command-missing-csv {a missing reference CSV fails and leaves the report as it was} -body {
    set path [report sample.report]
    list [histograms [list -reference [file join $scratch no_such.csv] -report $path]] \
        [string equal [whetau::read_file $path] [whetau::read_file [case sample.report]]]
} -match glob -result {{1 {whetau: no reference CSV *no_such.csv: the sign-off writes it}} 1}

test command-garbled-csv {a garbled row fails the command} -body {
    histograms [list -reference [case garbled.csv] -report [report sample.report]]
} -match glob -result {1 {whetau: *garbled.csv line 3: own_ps '1l0' *}}

test command-missing-report {a missing report fails} -body {
    histograms [list -reference [case worst.csv] -report [file join $scratch no_such.report]]
} -match glob -result {1 {whetau: histograms: no characterise report *no_such.report}}

test command-not-report {a file that is not a characterise report fails} -body {
    histograms [list -reference [case worst.csv] -report [case worst.csv]]
} -match glob -result {1 {whetau: histograms: *worst.csv is not a characterise report (its first line is not 'command: ...')}}

test command-no-constraints {a CSV without constraint rows fails} -body {
    histograms [list -reference [case delays.csv] -report [report sample.report]]
} -match glob -result {1 {whetau: histograms: *delays.csv holds no constraint row}}

test command-options {-reference and -report are required} -body {
    list [histograms [list -report [report sample.report]]] [histograms [list -reference [case worst.csv] -out x]]
} -result {{1 {whetau: histograms: -reference is required}} {1 {whetau: histograms: unknown option -out (known: -reference, -report, -plots, -points)}}}

# PLOTS
test plots-written {-plots writes a gnuplot script and a PNG per class} -body {
    set folder [file join $scratch plots]
    file delete -force $folder
    lassign [histograms [list -reference [case bound.csv] -report [report sample.report] -plots $folder]] code output
    set images [lsort [glob -directory $folder -tails *.png]]
    set f [open [file join $folder latch_setup_rise.png] rb]
    set magic [read $f 4]
    close $f
    list $code [llength [glob -directory $folder *.gp]] $images [string equal $magic "\x89PNG"]
} -result {0 5 {flop_data_hold_fall.png flop_data_hold_rise.png flop_data_setup_fall.png flop_data_setup_rise.png latch_setup_rise.png} 1}

test plots-no-gnuplot {without gnuplot on PATH the plots fail} -body {
    histograms [list -reference [case worst.csv] -report [report sample.report] -plots [file join $scratch noplots]] {PATH /nonexistent}
} -result {1 {whetau: histograms: gnuplot is not on PATH, so the plots cannot be made}}

# TAU PLOTS
test tau-points-read {the points file gives each side's fit and playback points per cell, loop and edge} -body {
    set points [whetau::histogram::read_points [case tau.points]]
    set out {}
    dict for {key sides} $points {
        dict for {side kinds} $sides {
            lappend out [list {*}[lrange $key 1 2] $side [lmap kind [dict keys $kinds] {list $kind [llength [dict get $kinds $kind]]}]]
        }
    }
    list [dict keys $points] $out
} -result {{{sky130_fd_sc_hd__dfxtp_2 master rise} {sky130_fd_sc_hd__dfxtp_2 master fall}} {{master rise early {{fit 9} {playback 4}}} {master rise late {{fit 9} {playback 4}}} {master fall early {{fit 9} {playback 4}}} {master fall late {{fit 9}}}}}

test tau-side-fit {the curve is fitted again from a side's points} -body {
    set kinds [dict get [whetau::histogram::read_points [case tau.points]] {sky130_fd_sc_hd__dfxtp_2 master rise} early]
    set fit [whetau::histogram::side_fit $kinds]
    lmap key {t_n tau T0} {format %.4e [dict get $fit $key]}
} -result {1.6600e-10 4.0700e-11 5.6000e-12}

test tau-script-text {the script draws both sides' fit points, curves and playback against log10 of the offset} -body {
    set sides [dict get [whetau::histogram::read_points [case tau.points]] {sky130_fd_sc_hd__dfxtp_2 master rise}]
    set lines [split [whetau::histogram::tau_script {sky130_fd_sc_hd__dfxtp_2 master rise} $sides /plots/rise.png] \n]
    set early [lsearch -exact $lines {$early_fit << EOD}]
    set curve [lsearch -exact $lines {$early_curve << EOD}]
    list [lrange $lines 0 1] [lrange $lines $early+1 $early+2] [lindex $lines $curve+1] [lindex $lines $curve+61] [lindex $lines $curve+62] \
        [lsearch -all -inline -glob $lines {set *label*}] [lindex $lines end-1]
} -result {{{set terminal png size 900,600 noenhanced} {set output '/plots/rise.png'}} {{-15.000000 517.269508} {-14.500000 470.427610}} {-15.000000 517.269508} {-11.000000 184.098713} EOD {{set xlabel 'log10 offset from balance (s)'} {set ylabel 'resolution time (ps)'}} {plot $early_fit with points pt 7 lc rgb '#1f5fbf' title 'early fit points', $early_curve with lines lw 2 lc rgb '#1f5fbf' title 'early fit: t_n 166.00 ps, tau 40.70 ps, T0 5.6e-12 s', $early_playback with points pt 6 ps 2 lc rgb '#1f5fbf' title 'early playback', $late_fit with points pt 7 lc rgb '#c0392b' title 'late fit points', $late_curve with lines lw 2 lc rgb '#c0392b' title 'late fit: t_n 172.00 ps, tau 40.20 ps, T0 4.9e-12 s', $late_playback with points pt 6 ps 2 lc rgb '#c0392b' title 'late playback'}}

test tau-script-no-fit {a side whose points do not fit is drawn without a curve and names the reason} -body {
    set sides [dict get [whetau::histogram::read_points [case tau.points]] {sky130_fd_sc_hd__dfxtp_2 master fall}]
    set text [whetau::histogram::tau_script {sky130_fd_sc_hd__dfxtp_2 master fall} $sides /plots/fall.png]
    list [string match {*$late_curve*} $text] [string match {*$early_curve << EOD*} $text] \
        [string match {*title 'late fit points, no fit: times must fall as the offset grows, got *'} [string trimright $text \n]]
} -result {0 1 1}

test tau-plots-written {-points draws one PNG per cell, loop and edge beside the histograms} -body {
    set folder [file join $scratch tauplots]
    file delete -force $folder
    lassign [histograms [list -reference [case worst.csv] -report [report sample.report] -plots $folder -points [case tau.points]]] code output
    set magic {}
    foreach name {tau_dfxtp_2_master_rise tau_dfxtp_2_master_fall} {
        set f [open [file join $folder $name.png] rb]
        lappend magic [string equal [read $f 4] "\x89PNG"]
        close $f
    }
    list $code [lsort [glob -directory $folder -tails tau_*]] $magic [lrange [split $output \n] end-1 end]
} -match glob -result {0 {tau_dfxtp_2_master_fall.gp tau_dfxtp_2_master_fall.png tau_dfxtp_2_master_rise.gp tau_dfxtp_2_master_rise.png} {1 1} {{wrote */tau_dfxtp_2_master_rise.png} {wrote */tau_dfxtp_2_master_fall.png}}}

test tau-points-missing {a missing points file fails before the report is rewritten} -body {
    set path [report sample.report]
    list [histograms [list -reference [case worst.csv] -report $path -plots [file join $scratch tauplots] -points [file join $scratch no_such.tau.points]]] \
        [string equal [whetau::read_file $path] [whetau::read_file [case sample.report]]]
} -match glob -result {{1 {whetau: histograms: no tau points file *no_such.tau.points (whetau tau writes it beside its summary, make tau for the sample)}} 1}

test tau-points-garbled {a time that is not a number fails with its line} -body {
    histograms [list -reference [case worst.csv] -report [report sample.report] -plots [file join $scratch tauplots] -points [case tau-garbled.points]]
} -match glob -result {1 {whetau: *tau-garbled.points line 3: offset '1e-14' and time '4.2361964O85477373e-10' must be positive numbers}}

test tau-points-short {a line with a missing field fails with its line} -body {
    whetau::histogram::read_points [case tau-short.points]
} -returnCodes error -match glob -result {*tau-short.points line 3 has 6 fields, not the 7 of CELL LOOP EDGE SIDE KIND OFFSET_S TIME_S: sky130_fd_sc_hd__dfxtp_2 master rise early fit 4.2361964085477373e-10}

test tau-points-twice {an offset given twice for one side and kind fails} -body {
    whetau::histogram::read_points [case tau-twice.points]
} -returnCodes error -match glob -result {*tau-twice.points line 3: sky130_fd_sc_hd__dfxtp_2 master rise early fit has offset 1e-15 twice}

test tau-points-words {an unknown loop, side or kind fails with its line} -setup {
    set path [file join $scratch words.tau.points]
} -body {
    set out {}
    foreach line {
        {sky130_fd_sc_hd__dfxtp_2 latch rise early fit 1e-15 5e-10}
        {sky130_fd_sc_hd__dfxtp_2 master rise middle fit 1e-15 5e-10}
        {sky130_fd_sc_hd__dfxtp_2 master rise early direct 1e-15 5e-10}
        {sky130_fd_sc_hd__dfxtp_2 master rise early fit -1e-15 5e-10}
    } {
        whetau::write_atomic $path "$line\n"
        catch {whetau::histogram::read_points $path} message
        lappend out [lindex [split $message :] end]
    }
    join $out \n
} -result { sky130_fd_sc_hd__dfxtp_2 has no loop 'latch'
 side 'middle' is not early or late
 kind 'direct' is not fit or playback
 offset '-1e-15' and time '5e-10' must be positive numbers}

test tau-points-playback-only {a side with playback points and no fit points fails} -setup {
    set path [file join $scratch playback.tau.points]
    whetau::write_atomic $path "sky130_fd_sc_hd__dfxtp_2 master rise early playback 1e-15 5e-10\n"
} -body {
    whetau::histogram::read_points $path
} -returnCodes error -match glob -result {histograms: *playback.tau.points has playback points of sky130_fd_sc_hd__dfxtp_2 master rise early but no fit points}

test tau-points-empty {a points file with no point fails} -setup {
    set path [file join $scratch empty.tau.points]
    whetau::write_atomic $path "# cell loop edge side kind offset_s time_s\n"
} -body {
    whetau::histogram::read_points $path
} -returnCodes error -match glob -result {histograms: *empty.tau.points holds no tau point}

test tau-points-needs-plots {-points without -plots fails} -body {
    histograms [list -reference [case worst.csv] -report [report sample.report] -points [case tau.points]]
} -result {1 {whetau: histograms: -points needs -plots, the folder its plots go into}}

removeDirectory histogram
cleanupTests
