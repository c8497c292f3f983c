namespace eval whetau::release {
    # corner, and the configuration that signs it off at a release
    variable configurations {
        tt_025C_1v80 signoff/whetau-release.toml
        ss_100C_1v60 signoff/whetau-corners.toml
        ff_n40C_1v95 signoff/whetau-corners.toml
    }
    variable verdicts {PASS OPEN PARTIAL FAIL ERROR}
    variable operating {settle 0.5e-9 fclk 1e9 fdata 1e8 duty 0.5}   ;# MTBF of the release record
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

# CORNER LISTS
# The -corners list of make release and make liberty, each corner known and named once.
proc whetau::release::corners {who value} {
    if {[catch {llength $value} count] || $count == 0} {
        whetau::fail "$who: -corners must be a non-empty list, got '$value'"
    }
    set corners {}
    foreach corner $value {
        whetau::corner::get $corner
        if {$corner in $corners} {
            whetau::fail "$who: corner $corner is named twice in -corners"
        }
        lappend corners $corner
    }
    return $corners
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
        whetau::fail "sign-off report $path does not end in a verdict line: '[whetau::printable $last]'"
    }
    return [list $word $last]
}

# The items that pending rows left open in a run that ended OPEN, as NAME:CHECK:ITEM keys. They
# are read from the item lines under each check marked OPEN, and these checks must be the ones
# that the verdict line calls open. Any other line under such a check than a note or an open
# item fails, so an output the parser does not follow never gives a shorter list.
proc whetau::release::open_items {path} {
    lassign [whetau::release::verdict $path] word last
    if {$word ne "OPEN"} {
        return {}
    }
    if {![regexp {^SIGNOFF OPEN (\S+)} $last -> name] || ![regexp {; open: ([^;]+)} $last -> listed]} {
        whetau::fail "sign-off report $path: the verdict line names no open check: '[whetau::printable $last]'"
    }
    set listed [lsort [split [string map {", " ,} [string trim $listed]] ,]]
    set checks {}
    set items {}
    set check ""
    set number 0
    foreach line [split [string trimright [whetau::read_file $path] \n] \n] {
        incr number
        if {[regexp {^([A-Z][A-Z/]*) +(\S+) } $line -> status found]} {
            set check [expr {$status eq "OPEN" ? $found : ""}]
            if {$check ne ""} {
                lappend checks $check
                dict set items $check {}
            }
            continue
        }
        if {$check eq "" || [regexp {^\s+note: } $line]} continue
        if {![regexp {^\s+fail (\S+?): .*\[open: [^\]]*\]$} $line -> item]} {
            whetau::fail "sign-off report $path line $number, under open check $check, is not a note or an open item: '[whetau::printable [string trim $line]]'"
        }
        dict lappend items $check "$name:$check:$item"
    }
    if {[lsort $checks] ne $listed} {
        whetau::fail "sign-off report $path marks [expr {[llength $checks] ? [join $checks {, }] : "no check"}] OPEN, but its verdict line calls [join $listed {, }] open"
    }
    set keys {}
    dict for {check found} $items {
        if {![llength $found]} {
            whetau::fail "sign-off report $path: open check $check lists no open item"
        }
        lappend keys {*}$found
    }
    return $keys
}

# RECORD
# build/release/CORNER/release.txt holds what make liberty checks before it copies: the commit and
# command of the run, the digests of the Liberty, of the sign-off report and of the release
# record, the report's verdict line, the items the sign-off left open, and the outcome of the
# run's own checks (passed, or failed with the reasons).
proc whetau::release::record {folder corner commit command cores verdict open {failed {}}} {
    return [dict create corner $corner commit $commit command $command cores $cores \
        run [expr {[llength $failed] ? "failed: [join $failed {; }]" : "passed"}] \
        liberty_sha256 [whetau::cache::digest [file join $folder whetau_$corner.lib]] \
        signoff_sha256 [whetau::cache::digest [file join $folder signoff.txt]] verdict $verdict \
        open [expr {[llength $open] ? $open : "none"}] \
        record_sha256 [whetau::cache::digest [file join $folder release.md]]]
}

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
            whetau::fail "release record $path line $number does not parse: '[whetau::printable $line]'"
        }
        if {[dict exists $fields $name]} {
            whetau::fail "release record $path gives $name twice"
        }
        dict set fields $name $value
    }
    foreach name {corner commit command run liberty_sha256 signoff_sha256 verdict open record_sha256} {
        if {![dict exists $fields $name]} {
            whetau::fail "release record $path has no $name line"
        }
    }
    if {[catch {llength [dict get $fields open]}]} {
        whetau::fail "release record $path: the open items are not a list: '[whetau::printable [dict get $fields open]]'"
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
# A corner is copied only after its own release sign-off ended PASS, or OPEN with the open items
# in its record, and only while its Liberty, report and record are the files of that run.
# Returns the Liberty under its first line and the record, to be written by install.
proc whetau::release::prepare {corner {folder ""}} {
    whetau::corner::get $corner
    if {$folder eq ""} {
        set folder [whetau::release::folder $corner]
    }
    set report [file join $folder signoff.txt]
    set path [file join $folder release.txt]
    lassign [whetau::release::verdict $report] word line
    if {$word ni {PASS OPEN}} {
        whetau::fail "the release sign-off of $corner ended '[whetau::printable $line]', so its Liberty is not copied"
    }
    set record [whetau::release::read_record $path]
    if {[dict get $record corner] ne $corner} {
        whetau::fail "release record $path is of corner '[whetau::printable [dict get $record corner]]', not $corner"
    }
    if {[whetau::cache::digest $report] ne [dict get $record signoff_sha256]} {
        whetau::fail "$report is not the sign-off report of the release run (its digest differs from release.txt)"
    }
    if {[dict get $record verdict] ne $line} {
        whetau::fail "$report ends '[whetau::printable $line]', but release.txt records '[whetau::printable [dict get $record verdict]]'"
    }
    if {[dict get $record run] ne "passed"} {
        whetau::fail "the release run of $corner [whetau::printable [dict get $record run]], so its Liberty is not copied"
    }
    set open [dict get $record open]
    if {$word eq "OPEN" && $open eq "none"} {
        whetau::fail "release record $path names no open item, but the sign-off of $corner ended OPEN"
    }
    if {$word eq "PASS" && $open ne "none"} {
        whetau::fail "release record $path names open items, but the sign-off of $corner ended PASS"
    }

    set source [file join $folder whetau_$corner.lib]
    if {![file exists $source]} {
        whetau::fail "no release Liberty $source"
    }
    if {[whetau::cache::digest $source] ne [dict get $record liberty_sha256]} {
        whetau::fail "$source is not the Liberty that was signed off (its digest differs from release.txt)"
    }
    set document [file join $folder release.md]
    if {![file exists $document]} {
        whetau::fail "no release record $document: run make release for this corner first"
    }
    if {[whetau::cache::digest $document] ne [dict get $record record_sha256]} {
        whetau::fail "$document is not the record of the release run (its digest differs from release.txt)"
    }

    set head "Copied by make liberty from the run of [dict get $record command] at commit [dict get $record commit], which ended $line"
    if {$word eq "OPEN"} {
        append head ", with these items open: [join $open {, }]"
    }
    if {[string first "*/" $head] >= 0} {
        whetau::fail "the first line for $corner would end its comment early: '[whetau::printable $head]'"
    }
    return [dict create corner $corner liberty "/* $head */\n[whetau::read_file $source]" record [whetau::read_file $document]]
}

# the Liberty and the record of a prepared corner under root, the work tree by default
proc whetau::release::install {prepared {root ""}} {
    if {$root eq ""} {
        set root [whetau::root]
    }
    set corner [dict get $prepared corner]
    set liberty [file join $root liberty $corner whetau_$corner.lib]
    set record [file join $root doc release $corner.md]
    whetau::write_atomic $liberty [dict get $prepared liberty]
    whetau::write_atomic $record [dict get $prepared record]
    return [list $liberty $record]
}

proc whetau::release::copy {corner {folder ""} {root ""}} {
    return [whetau::release::install [whetau::release::prepare $corner $folder] $root]
}

# Every corner named is checked before any is written, so a refused run writes nothing.
proc whetau::release::liberty_command {arguments {release ""} {root ""}} {
    set options [whetau::parse_options liberty [dict create -corners [whetau::corner::default]] $arguments]
    set corners [whetau::release::corners liberty [dict get $options -corners]]
    if {$release eq ""} {
        set release [whetau::builddir release]
    }
    set prepared [lmap corner $corners {whetau::release::prepare $corner [file join $release $corner]}]
    set written {}
    foreach item $prepared {
        lappend written {*}[whetau::release::install $item $root]
    }
    return $written
}

# MAKE RELEASE
proc whetau::release::parse {arguments} {
    set options [whetau::parse_options release [dict create -corners [whetau::corner::default] -jobs 2 -cache ""] $arguments]
    set corners [whetau::release::corners release [dict get $options -corners]]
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
        file delete -- {*}[lmap name {signoff.txt signoff.json release.txt release.md} {file join $folder $name}]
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
        dict set corners $corner cached [dict get $run cached]
        dict set corners $corner run $run

        # Every loop with a stimulus. A playback miss or a failed fit fails the release after the
        # sign-off, like a timed path off SPICE; a side that misses the agreement of tau_fit with
        # tau_efold is left out and named in the record.
        set step [clock milliseconds]
        puts "release $corner: tau of every loop with a stimulus"
        set tau_arguments [list -corner $corner -jobs [dict get $options -jobs] -out $folder]
        if {[dict get $options -cache] ne ""} {
            lappend tau_arguments -cache [dict get $options -cache]
        }
        set tau [whetau::tau::run $tau_arguments]
        dict set corners $corner tau $tau
        dict set corners $corner tau_summary [file join $folder whetau_$corner.summary]
        dict set corners $corner tau_failed ""
        if {[catch {whetau::tau::write $tau} message]} {
            dict set corners $corner tau_failed [lindex [split $message \n] 0]
        }
        dict set corners $corner tau_seconds [whetau::release::elapsed $step]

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
        set open [whetau::release::open_items $output]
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
            dict set corners $corner open $open
            dict set corners $corner configuration $configuration
            dict set corners $corner reference [whetau::builddir signoff $name models reference.$corner.csv]
        }
        if {$word ni {PASS OPEN}} {
            lappend failed "$configuration ended '[whetau::printable $line]'"
        }
    }

    dict for {corner data} $corners {
        if {[dict get $data tau_failed] ne ""} {
            lappend failed "tau at $corner: [whetau::printable [dict get $data tau_failed] 200]"
        }
        foreach row [dict get $data paths misses] {
            lappend failed "timed path [join [lrange $row 0 2]] at $corner is [format %+.2f [lindex $row end]]% off SPICE"
        }
    }

    # RECORDS
    # Each corner's record is written once the run has decided, and release.txt after it, because
    # it holds the record's digest.
    set seconds [whetau::release::elapsed $started]
    set documents {}
    dict for {corner data} $corners {
        set folder [whetau::release::folder $corner]
        set document [file join $folder release.md]
        whetau::write_atomic $document [whetau::release::document $command $commit $cores [dict get $options -jobs] $seconds \
            $corner $data $failed]
        whetau::write_atomic [file join $folder release.txt] [whetau::release::record_text \
            [whetau::release::record $folder $corner $commit $command $cores [dict get $data verdict] [dict get $data open] \
            $failed]]
        lappend documents [string map [list [whetau::root]/ ""] $document]
    }
    if {[llength $failed]} {
        whetau::fail "release: [join $failed {; }] (see [join $documents {, }])"
    }
    return [dict create corners $corners seconds $seconds documents $documents]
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
        whetau::fail "release tests of $corner: '[whetau::printable $last]' (output $output)"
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

# RELEASE RECORD
# build/release/CORNER/release.md, which make liberty copies to doc/release/CORNER.md
proc whetau::release::document {command commit cores jobs seconds corner data failed} {
    set lines {}
    lappend lines "# Release record of $corner" ""
    lappend lines "This record is written by `make release` (lib/whetau/release.tcl) to build/release/$corner/release.md"
    lappend lines "once the run has decided, and `make liberty` copies it to doc/release/$corner.md with the Liberty it"
    lappend lines "documents. The run was `$command` at commit $commit, on $cores cores with $jobs workers,"
    lappend lines "[format %.0f $seconds] s from start to end." ""
    if {[llength $failed]} {
        lappend lines "The run failed: [join $failed {; }]." ""
    } else {
        lappend lines "The run passed its own checks, and its sign-off ended [lindex [dict get $data verdict] 1]." ""
    }
    lappend lines "`signoff run [dict get $data configuration]` ended with this line." ""
    lappend lines "    [dict get $data verdict]" ""
    if {[llength [dict get $data open]]} {
        lappend lines "These items of the sign-off stood open under rows of signoff/pending:" ""
        foreach key [dict get $data open] {
            lappend lines "- $key"
        }
        lappend lines ""
    }
    lappend lines "| step | seconds |" "|---|---|"
    lappend lines "| characterise, [dict get $data jobs] jobs of which [dict get $data cached] cached | [format %.0f [dict get $data characterise]] |"
    lappend lines "| full flop design mapped and timed with its SDF read back, its timed paths searched in SPICE, tests/release/ ([dict get $data tests]) | [format %.0f [dict get $data checks]] |"
    lappend lines "| tau of every loop with a stimulus, [dict get $data tau jobs] jobs of which [dict get $data tau cached] cached | [format %.0f [dict get $data tau_seconds]] |"
    lappend lines "| sign-off | [format %.0f [dict get $data signoff]] |" ""

    # KIT MEDIANS
    set reference [dict get $data reference]
    if {[file exists $reference]} {
        lappend lines {*}[whetau::release::medians_section $corner $reference [dict get $data report]]
    } elseif {[string match "SIGNOFF PASS*" [dict get $data verdict]] || [string match "SIGNOFF OPEN*" [dict get $data verdict]]} {
        whetau::fail "the sign-off of $corner passed but wrote no reference CSV $reference"
    } else {
        lappend lines "The sign-off wrote no reference CSV, so no kit medians are given." ""
    }

    lappend lines {*}[whetau::release::offgrid_section [dict get $data run]]
    lappend lines {*}[whetau::release::paths_section [dict get $data paths] [dict get $data annotation]]
    lappend lines {*}[whetau::release::tau_section [dict get $data tau] [dict get $data tau_summary]]
    return "[join $lines \n]\n"
}

# TAU
# Per loop, data edge and side the figures of the run, and per flop and data edge the MTBF at
# the plan's operating point, from the summary the run wrote. A figure the MTBF cannot be given
# for is named with the reason.
proc whetau::release::tau_section {tau summary} {
    variable operating
    set lines [list "Regeneration time constant of every loop with a stimulus (`whetau tau`), each side fitted with"]
    lappend lines "t(d) = t_n + tau ln(1 + T0/d) over the offsets it claims. Times in ps, t_n from the capture edge of"
    lappend lines "CLK at 50% to Q at 50%." ""
    lappend lines "| cell | loop | edge | side | tau_efold | tau_fit | fit / e-fold | t_n | T0 | claimed offsets (s) | playback worst | transients | row |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set misses {}
    foreach item [dict get $tau rows] {
        lassign $item cell loop edge early late
        set row [whetau::tau::row $early $late]
        set status [expr {[dict get $row pass] ? "written" : "left out"}]
        if {![dict get $row pass]} {
            lappend misses "[string map {sky130_fd_sc_hd__ ""} $cell] $loop $edge: [dict get $row error]"
        }
        foreach name {early late} {
            set side [set $name]
            set figures [list [string map {sky130_fd_sc_hd__ ""} $cell] $loop $edge $name [whetau::tau::ps [dict get $side tau_efold]]]
            if {[dict exists $side fit]} {
                set fit [dict get $side fit]
                lassign [dict get $fit range] low high
                lappend figures [whetau::tau::ps [dict get $fit tau]]
                lappend figures [expr {[dict exists $side agree] ? [format %.3f [dict get $side agree ratio]] : "none"}]
                lappend figures [whetau::tau::ps [dict get $fit t_n]] [whetau::tau::ps [dict get $fit T0]] \
                    [format "%.0e to %.0e" $low $high]
            } else {
                lappend figures none none none none none
            }
            if {[dict exists $side playback]} {
                set playback [dict get $side playback]
                lappend figures [format "%+.2f ps (%.2f%%)" [expr {[dict get $playback worst] * 1e12}] [expr {[dict get $playback fraction] * 100}]]
            } else {
                lappend figures none
            }
            lappend figures [dict get $side effort transients] $status
            lappend lines "| [join $figures { | }] |"
        }
    }
    lappend lines ""
    if {[llength $misses]} {
        lappend lines "Left out of the summary, with the reason (signoff/pending, release:tau):" ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
        lappend lines ""
    }

    foreach name {settle fclk fdata duty} {
        set $name [dict get $operating $name]
    }
    lappend lines "MTBF per flop and data edge at S = [format %.1f [expr {$settle * 1e9}]] ns, f_clk [format %.0f [expr {$fclk / 1e9}]] GHz,"
    lappend lines "f_data [format %.0f [expr {$fdata / 1e6}]] MHz and duty $duty, with S counted from the row's t_n (`whetau mtbf`)." ""
    lappend lines "| cell | edge | t_n (ps) | S ends (ps) | MTBF (s) | result |" "|---|---|---|---|---|---|"
    set rows [dict get [whetau::mtbf::read $summary] rows]
    foreach row $rows {
        if {[dict get $row loop] ne "master"} continue
        set slave [whetau::mtbf::partner $rows $row slave]
        set label [list [string map {sky130_fd_sc_hd__ ""} [dict get $row cell]] [dict get $row edge] \
            [whetau::tau::ps [dict get $row t_n]] [whetau::tau::ps [expr {[dict get $row t_n] + $settle}]]]
        if {[catch {whetau::mtbf::at $row $settle $fclk $fdata $duty $slave} result]} {
            lappend lines "| [join $label { | }] | none | [whetau::printable [regsub {^mtbf: } $result {}] 240] |"
        } else {
            lappend lines "| [join $label { | }] | [format %.3e [dict get $result mtbf]] | given |"
        }
    }
    lappend lines ""
    return $lines
}

# Kit medians per cell and class over the reference CSV, the error per arc class, and the
# medians over all cells beside the sign-off's own figures.
proc whetau::release::medians_section {corner reference report} {
    set rows [whetau::histogram::read_reference $reference]
    set medians [whetau::release::medians $rows]
    set lines [list "Kit medians of |ours - kit| / |kit| per cell and arc class, over the points of the sign-off's"]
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
    set figures [whetau::release::signoff_figures $report]
    set compared {}
    foreach {group figure} [list constraints kit_median_error_${corner}_constraints_pct "delays and slews" kit_median_error_${corner}_extracted_pct] {
        set ours [lindex [dict get $medians [list all $group]] 0]
        set theirs [expr {[dict exists $figures $figure] ? "[format %.2f [dict get $figures $figure]]%" : "not reported"}]
        lappend compared "$group [format %.2f $ours]% here and $theirs in the sign-off's $figure"
    }
    lappend lines "Over all cells: [join $compared {, and }]." ""
    return $lines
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
# The run's off-grid check as tables per arc class and per table. A run without it fails, because
# the release must show the check.
proc whetau::release::offgrid_section {run} {
    set where [dict create both "the interval midpoints along both diagonals of each table" \
        main "the interval midpoints along the main diagonal of each table and the two corners of the cross diagonal"]
    set mode [dict get $run options -offgrid]
    if {![dict exists $where $mode]} {
        whetau::fail "release: the run's off-grid points '[whetau::printable $mode]' are not one of [join [dict keys $where] {, }]"
    }
    set checks {}
    set tables 0
    set points 0
    set rows {}
    set misses {}
    dict for {cell data} [dict get $run cells] {
        if {![dict exists $data offgrid]} {
            whetau::fail "release: the run has no off-grid check of $cell"
        }
        dict set checks $cell [dict get $data offgrid]
        dict for {key edges} [dict get $data offgrid] {
            dict for {edge figures} $edges {
                if {![dict exists $data constraints $key $edge]} {
                    whetau::fail "release: $cell [join $key { }] $edge is checked off the grid but has no table in the run"
                }
                lassign [whetau::liberty::edge_index [dict get $data constraints $key] $edge] index_1 index_2
                lassign [dict get $figures worst] x y direct found error
                lappend rows [format "| %s | %dx%d | %+.2f ps | %.6g, %.6g | %.2f ps | %.2f ps |" \
                    [string map {sky130_fd_sc_hd__ ""} "$cell [join $key { }] $edge"] [llength $index_1] [llength $index_2] \
                    [expr {$error * 1e12}] $x $y [expr {$direct * 1e12}] [expr {$found * 1e12}]]
                incr tables
                incr points [llength [dict get $figures points]]
            }
        }
        foreach miss [whetau::offgrid::misses [dict get $data offgrid]] {
            lassign $miss key edge worst
            lappend misses [string map {sky130_fd_sc_hd__ ""} "$cell [join $key { }] $edge [whetau::offgrid::point_text $worst]"]
        }
    }
    if {!$tables} {
        whetau::fail "release: the run's off-grid check has no table"
    }

    set lines [list "Off-grid check: bilinear lookup of each written constraint table against direct searches at"]
    lappend lines "[dict get $where $mode], $points points in $tables tables, bound [format %.2f [expr {$whetau::offgrid::bound * 1e12}]] ps."
    lappend lines "[llength $misses] tables miss." ""
    lappend lines "| arc class | worst error | at (related, constrained) ns | table |" "|---|---|---|---|"
    dict for {class found} [whetau::offgrid::by_class $checks] {
        lassign $found cell key edge worst
        lassign $worst x y direct value error
        lappend lines [format "| %s | %+.2f ps | %.6g, %.6g | %s |" $class [expr {$error * 1e12}] $x $y \
            [string map {sky130_fd_sc_hd__ ""} "$cell [join $key { }] $edge"]]
    }
    lappend lines "" "| table | grid | worst error | at (related, constrained) ns | direct | lookup |" "|---|---|---|---|---|---|"
    lappend lines {*}$rows ""
    foreach miss $misses {
        lappend lines "- left out of the Liberty: $miss"
    }
    if {[llength $misses]} {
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
