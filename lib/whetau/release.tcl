namespace eval whetau::release {
    # corner, and the configuration that signs it off at a release
    variable configurations {
        tt_025C_1v80 signoff/whetau-release.toml
        ss_100C_1v60 signoff/whetau-corners.toml
        ff_n40C_1v95 signoff/whetau-corners.toml
    }
    variable verdicts {PASS OPEN PARTIAL FAIL ERROR}
}

proc whetau::release::folder {corner} {
    return [whetau::builddir release $corner]
}

proc whetau::release::liberty {corner} {
    return [file join [whetau::release::folder $corner] whetau_$corner.lib]
}

proc whetau::release::configuration {corner} {
    variable configurations
    whetau::corner::get $corner
    return [dict get $configurations $corner]
}

# CELL LISTS
# The cells of a configuration's [library] table, as the sign-off reads them. Anything in the
# list other than quoted names, commas and comments fails, so an edit the parser does not follow
# is never read as a shorter list.
proc whetau::release::configured_cells {path} {
    set lines [split [whetau::read_file $path] \n]
    set section ""
    set text ""
    set inside 0
    set found 0
    set number 0
    foreach line $lines {
        incr number
        set bare [string trim [regsub {#.*$} $line ""]]
        if {$inside} {
            append text " " $bare
            if {[string first "\]" $bare] >= 0} {
                set inside 0
            }
            continue
        }
        if {[regexp {^\[\[?([\w.-]+)\]\]?$} $bare -> section]} {
            continue
        }
        if {$section eq "library" && [regexp {^cells\s*=\s*(.*)$} $bare -> rest]} {
            if {$found} {
                whetau::fail "$path line $number: cells is given twice in \[library\]"
            }
            set found 1
            set text $rest
            set inside [expr {[string first "\]" $rest] < 0}]
        }
    }
    if {!$found} {
        whetau::fail "$path: no cells list in \[library\]"
    }
    if {$inside} {
        whetau::fail "$path: the cells list of \[library\] does not close"
    }
    if {![regexp {^\[(.*)\]$} [string trim $text] -> body]} {
        whetau::fail "$path: the cells of \[library\] are not one list: $text"
    }
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} continue
        if {![regexp {^"([^"\s]+)"$} $item -> cell]} {
            whetau::fail "$path: '$item' in the cells of \[library\] is not a quoted cell name"
        }
        if {$cell in $cells} {
            whetau::fail "$path: $cell is listed twice in the cells of \[library\]"
        }
        lappend cells $cell
    }
    if {![llength $cells]} {
        whetau::fail "$path: the cells list of \[library\] is empty"
    }
    return $cells
}

proc whetau::release::liberty_cells {path} {
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} [whetau::read_file $path]] {
        if {$cell in $cells} {
            whetau::fail "$path: cell $cell is written twice"
        }
        lappend cells $cell
    }
    if {![llength $cells]} {
        whetau::fail "$path: no cell group"
    }
    return $cells
}

# A cell on one side only fails, named with the side that lacks it.
proc whetau::release::compare_cells {configuration listed source written} {
    set problems {}
    foreach cell $listed {
        if {$cell ni $written} {
            lappend problems "$configuration lists $cell, which $source lacks"
        }
    }
    foreach cell $written {
        if {$cell ni $listed} {
            lappend problems "$source holds $cell, which $configuration does not list"
        }
    }
    if {[llength $problems]} {
        whetau::fail [join $problems "; "]
    }
    return [llength $listed]
}

# REPORT OF A SIGN-OFF RUN
# The saved output of `signoff run`, whose last line is the verdict.
proc whetau::release::verdict {path} {
    variable verdicts
    if {![file exists $path]} {
        whetau::fail "no sign-off report $path: run make release for this corner first"
    }
    if {[catch {whetau::read_file $path} text]} {
        whetau::fail "sign-off report $path cannot be read: $text"
    }
    set last [lindex [split [string trimright $text] \n] end]
    if {![regexp {^SIGNOFF (\S+)} $last -> word] || $word ni $verdicts} {
        whetau::fail "sign-off report $path does not end in a verdict line: '$last'"
    }
    return [list $word $last]
}

# RECORD
# build/release/CORNER/release.txt holds what make liberty needs to know about the run: the
# commit, the command and the digest of the Liberty that was signed off.
proc whetau::release::record_text {fields} {
    set lines {}
    dict for {name value} $fields {
        lappend lines "$name: $value"
    }
    return "[join $lines \n]\n"
}

proc whetau::release::read_record {path} {
    if {![file exists $path]} {
        whetau::fail "no release record $path: run make release for this corner first"
    }
    set fields {}
    set number 0
    foreach line [split [string trimright [whetau::read_file $path] \n] \n] {
        incr number
        if {![regexp {^(\w+): (.+)$} $line -> name value]} {
            whetau::fail "release record $path line $number does not parse: $line"
        }
        dict set fields $name $value
    }
    foreach name {corner commit command liberty_sha256} {
        if {![dict exists $fields $name]} {
            whetau::fail "release record $path has no $name line"
        }
    }
    return $fields
}

proc whetau::release::commit {} {
    if {[catch {exec git -C [whetau::root] rev-parse --short=12 HEAD} commit]} {
        whetau::fail "release: the commit cannot be read: $commit"
    }
    if {[catch {exec git -C [whetau::root] status --porcelain --untracked-files=no} changes]} {
        whetau::fail "release: git status failed: $changes"
    }
    if {[string trim $changes] ne ""} {
        append commit "+changes"
    }
    return $commit
}

# MAKE LIBERTY
# A corner's Liberty is copied only after its own release sign-off ended PASS or OPEN, and only
# while it is still the file that was signed off.
proc whetau::release::copy {corner {folder ""} {target ""}} {
    whetau::corner::get $corner
    if {$folder eq ""} {
        set folder [whetau::release::folder $corner]
    }
    if {$target eq ""} {
        set target [file join [whetau::root] liberty $corner whetau_$corner.lib]
    }
    lassign [whetau::release::verdict [file join $folder signoff.txt]] word line
    if {$word ni {PASS OPEN}} {
        whetau::fail "the release sign-off of $corner ended '$line', so its Liberty is not copied"
    }
    set record [whetau::release::read_record [file join $folder release.txt]]
    if {[dict get $record corner] ne $corner} {
        whetau::fail "release record [file join $folder release.txt] is of corner [dict get $record corner], not $corner"
    }
    set source [file join $folder whetau_$corner.lib]
    if {![file exists $source]} {
        whetau::fail "no release Liberty $source"
    }
    if {[whetau::cache::digest $source] ne [dict get $record liberty_sha256]} {
        whetau::fail "$source is not the Liberty that was signed off (its digest differs from release.txt)"
    }
    set text [whetau::read_file $source]
    set head "/* Copied by make liberty from the run of [dict get $record command] at commit [dict get $record commit], which ended $line */"
    whetau::write_atomic $target "$head\n$text"
    return $target
}

proc whetau::release::liberty_command {arguments} {
    set options [whetau::parse_options liberty [dict create -corners [whetau::corner::default]] $arguments]
    if {[catch {llength [dict get $options -corners]} count] || $count == 0} {
        whetau::fail "liberty: -corners must be a non-empty list, got '[dict get $options -corners]'"
    }
    foreach corner [dict get $options -corners] {
        whetau::corner::get $corner
    }
    set written {}
    foreach corner [dict get $options -corners] {
        lappend written [whetau::release::copy $corner]
    }
    return $written
}

# MAKE RELEASE
proc whetau::release::parse {arguments} {
    set options [whetau::parse_options release [dict create -corners [whetau::corner::default] -jobs 2 -cache ""] $arguments]
    if {[catch {llength [dict get $options -corners]} count] || $count == 0} {
        whetau::fail "release: -corners must be a non-empty list, got '[dict get $options -corners]'"
    }
    set corners {}
    foreach corner [dict get $options -corners] {
        whetau::corner::get $corner
        if {$corner in $corners} {
            whetau::fail "release: corner $corner is named twice in -corners"
        }
        lappend corners $corner
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        whetau::fail "release: -jobs must be a whole number of at least 1, got '$jobs'"
    }

    # Every corner of a configuration is signed off in one run, so they are released together.
    set groups {}
    foreach corner $corners {
        dict lappend groups [whetau::release::configuration $corner] $corner
    }
    dict for {configuration named} $groups {
        set path [file join [whetau::root] $configuration]
        if {![file exists $path]} {
            whetau::fail "release: corner [join $named { and }] is signed off by $configuration, which is not built yet (signoff/pending)"
        }
        variable configurations
        foreach {corner name} $configurations {
            if {$name eq $configuration && $corner ni $named} {
                whetau::fail "release: $configuration signs off $corner too, so -corners must name it with [join $named { and }]"
            }
        }
        whetau::release::compare_cells $configuration [whetau::release::configured_cells $path] "the cell table" [whetau::cells::names]
    }
    dict set options -corners $corners
    dict set options groups $groups
    return $options
}

proc whetau::release::elapsed {started} {
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc whetau::release::run {arguments} {
    set options [whetau::release::parse $arguments]
    set started [clock milliseconds]
    set commit [whetau::release::commit]
    set cores [exec nproc]
    set command "make release CORNERS=\"[dict get $options -corners]\""
    set corners {}

    # CHARACTERISATION AND OWN CHECKS
    foreach corner [dict get $options -corners] {
        set folder [whetau::release::folder $corner]
        file delete -- [file join $folder signoff.txt] [file join $folder signoff.json] [file join $folder release.txt]
        set step [clock milliseconds]
        set arguments [list -corner $corner -jobs [dict get $options -jobs] -out $folder]
        if {[dict get $options -cache] ne ""} {
            lappend arguments -cache [dict get $options -cache]
        }
        puts "release $corner: characterise"
        set run [whetau::characterise::run $arguments]
        set liberty [whetau::characterise::write $run]
        dict set corners $corner characterise [whetau::release::elapsed $step]
        dict set corners $corner jobs [dict get $run jobs]
        dict set corners $corner run_report [file join $folder whetau_$corner.report]
        dict set corners $corner cached [dict get $run cached]

        set configuration [whetau::release::configuration $corner]
        whetau::release::compare_cells $configuration [whetau::release::configured_cells [file join [whetau::root] $configuration]] \
            $liberty [whetau::release::liberty_cells $liberty]

        set step [clock milliseconds]
        puts "release $corner: map and time the flop design"
        set design [whetau::release::design $corner $liberty $folder [whetau::release::left_out $run]]
        dict set corners $corner design [dict get $design log]
        dict set corners $corner annotation [dict get $design annotation]
        puts "release $corner: timed paths of the flop design against SPICE"
        set paths [whetau::paths::run flops $liberty [file join $folder paths] -netlist [dict get $design netlist] \
            -corner $corner -jobs [dict get $options -jobs]]
        dict set corners $corner paths [dict get $paths comparison]
        puts "release $corner: release tests"
        dict set corners $corner tests [whetau::release::tests $corner $folder]
        dict set corners $corner checks [whetau::release::elapsed $step]
    }

    # SIGN-OFF
    set failed {}
    dict for {configuration named} [dict get $options groups] {
        set step [clock milliseconds]
        set name [file rootname [file tail $configuration]]
        set output [whetau::builddir release signoff-$name.txt]
        puts "release [join $named { }]: signoff run $configuration"
        set here [pwd]
        cd [whetau::root]
        catch {exec signoff run $configuration > $output 2>@1}
        cd $here
        lassign [whetau::release::verdict $output] word line
        set seconds [whetau::release::elapsed $step]
        foreach corner $named {
            set folder [whetau::release::folder $corner]
            file copy -force -- $output [file join $folder signoff.txt]
            set report [whetau::builddir signoff $name report.json]
            if {[file exists $report]} {
                file copy -force -- $report [file join $folder signoff.json]
            }
            dict set corners $corner report [file join $folder signoff.json]
            dict set corners $corner signoff $seconds
            dict set corners $corner verdict $line
            dict set corners $corner configuration $configuration
            dict set corners $corner reference [whetau::builddir signoff $name models reference.$corner.csv]
            whetau::write_atomic [file join $folder release.txt] [whetau::release::record_text [dict create \
                corner $corner commit $commit command $command cores $cores \
                liberty_sha256 [whetau::cache::digest [whetau::release::liberty $corner]] verdict $line]]
        }
        if {$word ni {PASS OPEN}} {
            lappend failed "$configuration ended '$line'"
        }
    }

    dict for {corner data} $corners {
        foreach row [dict get $data paths misses] {
            lappend failed "timed path [join [lrange $row 0 2]] at $corner is [format %+.2f [lindex $row end]]% off SPICE"
        }
    }
    set seconds [whetau::release::elapsed $started]
    whetau::write_atomic [file join [whetau::root] doc release.md] \
        [whetau::release::document $command $commit $cores [dict get $options -jobs] $seconds $corners]
    if {[llength $failed]} {
        whetau::fail "release: [join $failed {; }] (see doc/release.md)"
    }
    return [dict create corners $corners seconds $seconds]
}

# The full flop design mapped and timed on the corner's Liberty, whose left-out tables must leave
# their checks without a constraint.
proc whetau::release::design {corner liberty folder {left_out {}}} {
    if {[info commands whetau::sta::run] eq ""} {
        uplevel #0 [list source [file join [whetau::root] sta sta.tcl]]
    }
    return [whetau::sta::run flops $liberty [file join $folder design] "" $corner $left_out]
}

# The tables a characterise run left out of its Liberty, as the timing check names them: {CELL
# PIN setup|hold rise|fall} items.
proc whetau::release::left_out {run} {
    set out {}
    dict for {cell data} [dict get $run cells] {
        if {![dict exists $data left_out]} continue
        foreach item [dict get $data left_out] {
            lassign $item pin related type edge
            if {![regexp {^(setup|hold)_(rising|falling)$} $type -> check] || ![regexp {^(rise|fall)_constraint$} $edge -> word]} {
                whetau::fail "release: left-out table '$item' of $cell is not a setup or hold table edge"
            }
            lappend out [list $cell $pin $check $word]
        }
    }
    return $out
}

# The tests of tests/release/ on the corner's Liberty, whose output is kept in the release folder.
proc whetau::release::tests {corner folder} {
    set output [file join $folder tests.txt]
    set saved [expr {[info exists ::env(WHETAU_CORNER)] ? [list $::env(WHETAU_CORNER)] : {}}]
    set ::env(WHETAU_CORNER) $corner
    set status [catch {exec [info nameofexecutable] [file join [whetau::root] tests all.tcl] release/*.test > $output 2>@1}]
    if {[llength $saved]} {
        set ::env(WHETAU_CORNER) [lindex $saved 0]
    } else {
        unset ::env(WHETAU_CORNER)
    }
    set lines [split [string trimright [whetau::read_file $output] \n] \n]
    set last [lindex $lines end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        whetau::fail "release tests of $corner printed no summary line (output $output)"
    }
    if {$status || $failed > 0 || $passed == 0} {
        whetau::fail "release tests of $corner: $last (output $output)"
    }
    return $last
}

# KIT MEDIANS
# Median and count per cell and class, with "all" over every cell, and the two groups that
# the sign-off reports (constraints, delays and slews) under "all".
proc whetau::release::medians {rows} {
    set errors {}
    foreach row $rows {
        set cell [dict get $row cell]
        set class [dict get $row group]
        set error [dict get $row relative]
        dict lappend errors [list $cell $class] $error
        dict lappend errors [list all $class] $error
        dict lappend errors [list all [expr {$class in {setup hold} ? "constraints" : "delays and slews"}]] $error
    }
    set medians {}
    dict for {key values} $errors {
        dict set medians $key [list [whetau::histogram::median $values] [llength $values]]
    }
    return $medians
}

# DOC/RELEASE.MD
proc whetau::release::document {command commit cores jobs seconds corners} {
    set lines {}
    lappend lines "# Release record" ""
    lappend lines "This file is written by `make release` (lib/whetau/release.tcl) at the end of each release run and"
    lappend lines "committed with the Liberty that `make liberty` copies from that run. It records the last run:"
    lappend lines "`$command` at commit $commit, on $cores cores with $jobs workers, [format %.0f $seconds] s from start to end." ""
    foreach corner [dict keys $corners] {
        set data [dict get $corners $corner]
        lappend lines "## $corner" ""
        lappend lines "`signoff run [dict get $data configuration]` ended with this line." ""
        lappend lines "    [dict get $data verdict]" ""
        lappend lines "| step | seconds |" "|---|---|"
        lappend lines "| characterise, [dict get $data jobs] jobs of which [dict get $data cached] cached | [format %.0f [dict get $data characterise]] |"
        lappend lines "| full flop design mapped and timed with its SDF read back, its timed paths searched in SPICE, tests/release/ ([dict get $data tests]) | [format %.0f [dict get $data checks]] |"
        lappend lines "| sign-off | [format %.0f [dict get $data signoff]] |" ""
        set reference [dict get $data reference]
        if {![file exists $reference]} {
            if {[string match "SIGNOFF PASS*" [dict get $data verdict]] || [string match "SIGNOFF OPEN*" [dict get $data verdict]]} {
                whetau::fail "the sign-off of $corner passed but wrote no reference CSV $reference"
            }
            lappend lines "The sign-off wrote no reference CSV, so no kit medians are given." ""
            continue
        }
        set rows [whetau::histogram::read_reference $reference]
        set medians [whetau::release::medians $rows]
        lappend lines "Kit medians of |ours - kit| / |kit| per cell and arc class, over the points of the sign-off's"
        lappend lines "reference CSV (models/reference.$corner.csv), with the count of points in parentheses." ""
        lappend lines "| cell | setup | hold | delay | slew |" "|---|---|---|---|---|"
        set cells [lsort -unique [lmap key [dict keys $medians] {lindex $key 0}]]
        set order [concat [lmap cell [whetau::cells::names] {expr {$cell in $cells ? $cell : [continue]}}] \
            [lmap cell $cells {expr {$cell in [whetau::cells::names] || $cell eq "all" ? [continue] : $cell}}] all]
        foreach cell $order {
            set row [list [expr {$cell eq "all" ? "all cells" : [string map {sky130_fd_sc_hd__ ""} $cell]}]]
            foreach class {setup hold delay slew} {
                if {[dict exists $medians [list $cell $class]]} {
                    lassign [dict get $medians [list $cell $class]] median count
                    lappend row "[format %.2f $median]% ($count)"
                } else {
                    lappend row "none"
                }
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
        lappend lines {*}[whetau::release::classes_section $rows]
        set figures [whetau::release::signoff_figures [dict get $data report]]
        set compared {}
        foreach {group figure} [list constraints kit_median_error_${corner}_constraints_pct "delays and slews" kit_median_error_${corner}_extracted_pct] {
            set ours [lindex [dict get $medians [list all $group]] 0]
            set theirs [expr {[dict exists $figures $figure] ? "[format %.2f [dict get $figures $figure]]%" : "not reported"}]
            lappend compared "$group [format %.2f $ours]% here and $theirs in the sign-off's $figure"
        }
        lappend lines "Over all cells: [join $compared {, and }]." ""
        lappend lines {*}[whetau::release::offgrid_section [dict get $data run_report]]
        lappend lines {*}[whetau::release::paths_section [dict get $data paths] [dict get $data annotation]]
    }
    lappend lines "The tau figures are not in this record yet, because their checks are not built (signoff/pending,"
    lappend lines "release:tau)."
    return "[join $lines \n]\n"
}

# TIMED PATHS AND SDF
proc whetau::release::paths_section {comparison annotation} {
    set lines [list "Timed paths of the flop design: the least period (setup) or the hold slack from OpenSTA on this"]
    lappend lines "Liberty against a SPICE search of the same two cells at the loads OpenSTA reported, bound" \
        "[format %g $whetau::paths::bound]% of the SPICE value." ""
    lappend lines "| path | check | data edge | OpenSTA ns | SPICE ns | error |" "|---|---|---|---|---|---|"
    foreach row [dict get $comparison rows] {
        lassign $row name check edge timed simulated error
        lappend lines [format "| %s | %s | %s | %.4f | %.4f | %+.2f%% |" $name $check $edge $timed $simulated $error]
    }
    set misses [lmap row [dict get $comparison misses] {join [lrange $row 0 2]}]
    lappend lines "" "Paths past the bound: [expr {[llength $misses] ? [join $misses {, }] : "none"}]." ""
    set counts [lmap {row count} $annotation {string cat "$count $row"}]
    lappend lines "The design's SDF was written and read back with no warning, annotated: [join $counts {, }]." ""
    return $lines
}

# CONSTRAINT ERROR PER ARC CLASS
proc whetau::release::classes_section {rows} {
    set lines [list "Constraint error per arc class over the same points, |ours - kit| in ps and relative to |kit|,"]
    lappend lines "as \`bin/whetau histograms\` gives it. The locked goal bounds the median over all points at" \
        "[format %g $whetau::histogram::bound]%, and a class whose own median lies above that figure is named below." ""
    lappend lines "| arc class | points | median ps | median % |" "|---|---|---|---|"
    set classes [whetau::histogram::classes $rows]
    dict for {class summary} $classes {
        lappend lines [format "| %s | %d | %.2f | %.2f%% |" $class [dict get $summary count] [dict get $summary absolute] [dict get $summary relative]]
    }
    set above [lmap class [whetau::histogram::above $classes] {format "%s (%.2f%%)" {*}$class}]
    lappend lines "" "Arc classes above [format %g $whetau::histogram::bound]%: [expr {[llength $above] ? [join $above {, }] : "none"}]." ""
    return $lines
}

# OFF-GRID FIGURES
# The off-grid lines of the characterise report as tables per arc class and per table. A report
# without them fails, because the release must show the check.
proc whetau::release::offgrid_section {path} {
    set text [whetau::read_file $path]
    if {![regexp -line {^off-grid check: (\d+) tables, (\d+) points, bound ([0-9.]+) ps, (\d+) tables miss$} $text -> tables points bound count]} {
        whetau::fail "$path has no off-grid check line"
    }
    if {![regexp -line {^off-grid points: (.+)$} $text -> where]} {
        whetau::fail "$path has no off-grid points line"
    }
    set point {([-+][0-9.]+) ps at \(([^)]*)\) ns, direct ([-+]?[0-9.]+) ps, lookup ([-+]?[0-9.]+) ps}
    set lines [list "Off-grid check: bilinear lookup of each written constraint table against direct searches at"]
    lappend lines "$where, $points points in $tables tables, bound $bound ps."
    lappend lines "$count tables miss." ""
    lappend lines "| arc class | worst error | at (related, constrained) ns | table |" "|---|---|---|---|"
    set classes 0
    foreach {- class error at direct found table} [regexp -all -inline -line "^off-grid class (.+) worst $point in (.+)\$" $text] {
        lappend lines "| $class | $error ps | $at | [string map {sky130_fd_sc_hd__ ""} $table] |"
        incr classes
    }
    lappend lines "" "| table | grid | worst error | at (related, constrained) ns | direct | lookup |" "|---|---|---|---|---|---|"
    set grids {}
    foreach {- name axis_1 axis_2} [regexp -all -inline -line {^(\S+ \S+ \S+ \S+ \S+_constraint) index ns: ([^|]*) \| (.*)$} $text] {
        dict set grids $name "[llength $axis_1]x[llength $axis_2]"
    }
    set found 0
    foreach {- table error at direct value} [regexp -all -inline -line "^off-grid table (\\S+ \\S+ \\S+ \\S+ \\S+) worst $point;" $text] {
        set grid [expr {[dict exists $grids $table] ? [dict get $grids $table] : "not in the report"}]
        lappend lines "| [string map {sky130_fd_sc_hd__ ""} $table] | $grid | $error ps | $at | $direct ps | $value ps |"
        incr found
    }
    if {$found != $tables || !$classes} {
        whetau::fail "$path: the off-grid check names $tables tables, and $found table lines and $classes class lines were read"
    }
    lappend lines ""
    foreach {- miss} [regexp -all -inline -line {^off-grid miss, left out of the Liberty: (.*)$} $text] {
        lappend lines "- left out of the Liberty: [string map {sky130_fd_sc_hd__ ""} $miss]"
    }
    if {$count} {
        lappend lines ""
    }
    return $lines
}

# The numeric figures of the sign-off's report.json, whose figures object is flat.
proc whetau::release::signoff_figures {path} {
    set text [whetau::read_file $path]
    if {![regexp {"figures"\s*:\s*\{([^\{\}]*)\}} $text -> body]} {
        whetau::fail "$path: no flat figures object"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline {"([^"]+)"\s*:\s*([-0-9.eE+]+)} $body] {
        dict set figures $name $value
    }
    return $figures
}
