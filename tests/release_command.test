source [file join [file dirname [info script]] common.tcl]

set sample_configuration [file join $::whetau_root signoff whetau.toml]
set release_configuration [file join $::whetau_root signoff whetau-release.toml]
set sample_liberty [file join $::whetau_root build sample tt_025C_1v80 whetau_tt_025C_1v80.lib]
set scratch [makeDirectory release-command]

# a scratch copy of a file after string map pairs that must change it
proc edited {name source pairs} {
    set text [whetau::read_file $source]
    set changed [string map $pairs $text]
    if {$changed eq $text} {
        error "the map of $name left $source as it was"
    }
    set path [file join $::scratch $name]
    whetau::write_atomic $path $changed
    return $path
}

proc written {name text} {
    set path [file join $::scratch $name]
    whetau::write_atomic $path $text
    return $path
}

# CELL LISTS OF THE CONFIGURATIONS
test cells-sample {the CI configuration lists exactly the cells of the sample Liberty} -body {
    whetau::release::compare_cells whetau.toml [whetau::release::configured_cells $sample_configuration] \
        sample [whetau::release::liberty_cells $sample_liberty]
} -result 2

test cells-release {the release configuration lists exactly the cells of the cell table} -body {
    whetau::release::compare_cells whetau-release.toml [whetau::release::configured_cells $release_configuration] \
        "the cell table" [whetau::cells::names]
} -result 6

test cells-configuration-extra {a cell added to the configuration only fails} -body {
    set path [edited extra.toml $sample_configuration {{"sky130_fd_sc_hd__dlclkp_2"]} {"sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__dfrtp_4"]}}]
    whetau::release::compare_cells extra.toml [whetau::release::configured_cells $path] sample [whetau::release::liberty_cells $sample_liberty]
} -returnCodes error -result {extra.toml lists sky130_fd_sc_hd__dfrtp_4, which sample lacks}

test cells-liberty-extra {a cell added to the Liberty only fails} -body {
    set text [whetau::read_file $sample_liberty]
    set first [string first {cell ("sky130_fd_sc_hd__dfxtp_2")} $text]
    set group [string range $text $first [expr {[string first {cell ("sky130_fd_sc_hd__dlclkp_2")} $text] - 1}]]
    set copy [string map {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfxtp_4} $group]
    set path [written extra.lib [string range $text 0 $first-1]$copy[string range $text $first end]]
    whetau::release::compare_cells whetau.toml [whetau::release::configured_cells $sample_configuration] extra.lib [whetau::release::liberty_cells $path]
} -returnCodes error -result {extra.lib holds sky130_fd_sc_hd__dfxtp_4, which whetau.toml does not list}

test cells-release-table-extra {a cell added to the cell table only fails} -body {
    whetau::release::compare_cells whetau-release.toml [whetau::release::configured_cells $release_configuration] \
        "the cell table" [concat [whetau::cells::names] sky130_fd_sc_hd__dlxtp_2]
} -returnCodes error -result {the cell table holds sky130_fd_sc_hd__dlxtp_2, which whetau-release.toml does not list}

test cells-release-configuration-short {a cell dropped from the release configuration only fails} -body {
    set path [edited short.toml $release_configuration {{"sky130_fd_sc_hd__edfxtp_1", } {}}]
    whetau::release::compare_cells short.toml [whetau::release::configured_cells $path] "the cell table" [whetau::cells::names]
} -returnCodes error -result {the cell table holds sky130_fd_sc_hd__edfxtp_1, which short.toml does not list}

test cells-both-sides {a cell on each side names both} -body {
    whetau::release::compare_cells a.toml {c1 c2} b.lib {c2 c3}
} -returnCodes error -result {a.toml lists c1, which b.lib lacks; b.lib holds c3, which a.toml does not list}

test cells-read {the cells of a list over two lines, with a comment} -body {
    whetau::release::configured_cells [written two_lines.toml "\[library\]\ncells = \[\"a\", # first\n  \"b\"\]\nnetlist = \"x\"\n"]
} -result {a b}

test cells-other-table {a cells key outside \[library\] is not read} -body {
    whetau::release::configured_cells [written other.toml "\[\[bench\]\]\ncells = \[\"x\"\]\n\[library\]\ncells = \[\"a\"\]\n"]
} -result a

test cells-unclosed {a cells list that does not close fails} -body {
    whetau::release::configured_cells [written unclosed.toml "\[library\]\ncells = \[\"a\",\n\"b\"\n"]
} -returnCodes error -match glob -result {*the cells list of \[library\] does not close}

test cells-unquoted {an unquoted name fails} -body {
    whetau::release::configured_cells [written unquoted.toml "\[library\]\ncells = \[\"a\", b\]\n"]
} -returnCodes error -match glob -result {*'b' in the cells of \[library\] is not a quoted cell name}

test cells-no-library {a configuration without \[library\] cells fails} -body {
    whetau::release::configured_cells [written nolibrary.toml "include = \"x\"\n"]
} -returnCodes error -match glob -result {*no cells list in \[library\]}

test cells-twice {a cell listed twice fails} -body {
    whetau::release::configured_cells [written twice.toml "\[library\]\ncells = \[\"a\", \"a\"\]\n"]
} -returnCodes error -match glob -result {*a is listed twice*}

test cells-empty {an empty list fails} -body {
    whetau::release::configured_cells [written empty.toml "\[library\]\ncells = \[\]\n"]
} -returnCodes error -match glob -result {*is empty}

test cells-missing-configuration {a missing configuration fails} -body {
    whetau::release::configured_cells [file join $scratch no_such.toml]
} -returnCodes error -match glob -result {cannot read *no_such.toml}

test cells-liberty-none {a Liberty without cell groups fails} -body {
    whetau::release::liberty_cells [written nocell.lib "library (\"x\") \{\n\}\n"]
} -returnCodes error -match glob -result {*no cell group}

test cells-liberty-twice {a Liberty that writes a cell twice fails} -body {
    whetau::release::liberty_cells [written twice.lib "library (\"x\") \{\n  cell (\"a\") \{\n  \}\n  cell (\"a\") \{\n  \}\n\}\n"]
} -returnCodes error -match glob -result {*cell a is written twice}

# FOLDERS OF THE RUNS
# The main job of the sample's first cell, with the sample's off-grid points, reads every job from
# the cache that make test filled. A Liberty already in build/lib is moved aside for the run and
# put back after it.
test folders-main-after-sample {make characterise after make test leaves the sample Liberty byte-identical and reads every job from the cache} -setup {
    set main [whetau::builddir lib tt_025C_1v80]
    set aside [file join $scratch main-aside]
    if {[file exists $main]} {
        file rename $main $aside
    }
} -body {
    set before [whetau::cache::hash [whetau::read_file $sample_liberty]]
    set status [catch {exec make -C $::whetau_root characterise CELLS=dfxtp_2 OFFGRID=main 2>@1} output]
    if {$status} {
        error "make characterise failed: $output"
    }
    set report [whetau::read_file [file join $main whetau_tt_025C_1v80.report]]
    if {![regexp -line {^jobs: (\d+)$} $report -> jobs] || ![regexp -line {^cached: (\d+)$} $report -> cached]} {
        error "the main job's report has no jobs or cached line"
    }
    set simulated [regexp -all -inline -line {^ngspice seconds of simulated (\S+) jobs: } $report]
    list [string equal $before [whetau::cache::hash [whetau::read_file $sample_liberty]]] \
        [whetau::release::liberty_cells [file join $main whetau_tt_025C_1v80.lib]] \
        [expr {$jobs > 0 && $cached == $jobs}] [lmap {- step} $simulated {set step}]
} -cleanup {
    file delete -force $main
    if {[file exists $aside]} {
        file rename $aside $main
    }
} -result {1 sky130_fd_sc_hd__dfxtp_2 1 {}}

# COMMAND LINE
test release-no-corners {an empty corner list fails} -body {
    whetau::release::parse {-corners {}}
} -returnCodes error -result {release: -corners must be a non-empty list, got ''}

test release-unknown-corner {an unknown corner fails} -body {
    whetau::release::parse {-corners nokit}
} -returnCodes error -match glob -result {unknown corner 'nokit' *}

test release-corner-twice {a corner named twice fails} -body {
    whetau::release::parse {-corners {tt_025C_1v80 tt_025C_1v80}}
} -returnCodes error -result {release: corner tt_025C_1v80 is named twice in -corners}

test release-unbuilt-configuration {a corner whose configuration is not built fails before any run} -body {
    whetau::release::parse {-corners {ss_100C_1v60 ff_n40C_1v95}}
} -returnCodes error -result {release: corner ss_100C_1v60 and ff_n40C_1v95 is signed off by signoff/whetau-corners.toml, which is not built yet (signoff/pending)}

test release-bad-jobs {-jobs below one fails} -body {
    whetau::release::parse {-jobs 0}
} -returnCodes error -result {release: -jobs must be a whole number of at least 1, got '0'}

test release-parse {tt alone is signed off by the release configuration} -body {
    dict get [whetau::release::parse {-corners tt_025C_1v80 -jobs 2}] groups
} -result {signoff/whetau-release.toml tt_025C_1v80}

test liberty-no-corners {make liberty with an empty corner list fails} -body {
    whetau::release::liberty_command {-corners {}}
} -returnCodes error -result {liberty: -corners must be a non-empty list, got ''}

test liberty-corner-twice {make liberty refuses a corner named twice, as make release does} -body {
    whetau::release::liberty_command {-corners {tt_025C_1v80 tt_025C_1v80}}
} -returnCodes error -result {liberty: corner tt_025C_1v80 is named twice in -corners}

test liberty-unknown-corner {make liberty refuses an unknown corner} -body {
    whetau::release::liberty_command {-corners {tt_025C_1v80 nokit}}
} -returnCodes error -match glob -result {unknown corner 'nokit' *}

test corners-order {the corner list keeps its order} -body {
    whetau::release::corners liberty {ss_100C_1v60 tt_025C_1v80}
} -result {ss_100C_1v60 tt_025C_1v80}

test corners-broken-list {a corner list that is not a Tcl list fails} -body {
    whetau::release::corners release "tt_025C_1v80 \{"
} -returnCodes error -result "release: -corners must be a non-empty list, got 'tt_025C_1v80 \{'"

# MAKE LIBERTY
# A scratch release folder as make release leaves it: a Liberty, its record, a sign-off report
# ending in the given line, and release.txt with their digests and the open items.
proc release_folder {name last {open {}} {corner tt_025C_1v80}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    whetau::write_atomic [file join $folder whetau_$corner.lib] "library (\"whetau_$corner\") \{\n  cell (\"a\") \{\n  \}\n\}\n"
    whetau::write_atomic [file join $folder release.md] "# Release record of $corner\n\n    $last\n"
    whetau::write_atomic [file join $folder signoff.txt] "PASS  lock         1 of 1 items passed, 0 s\n$last\n"
    whetau::write_atomic [file join $folder release.txt] [whetau::release::record_text \
        [whetau::release::record $folder $corner 0123456789ab "make release CORNERS=\"$corner\"" 2 $last $open]]
    return $folder
}

# a record field replaced, the others kept
proc record_field {folder name value} {
    set path [file join $folder release.txt]
    set fields [whetau::release::read_record $path]
    dict set fields $name $value
    whetau::write_atomic $path [whetau::release::record_text $fields]
}

# the files under a scratch tree, relative to it
proc tree_files {root} {
    set found {}
    foreach path [glob -nocomplain -directory $root *] {
        if {[file isdirectory $path]} {
            lappend found {*}[lmap name [tree_files $path] {file join [file tail $path] $name}]
        } else {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}

test liberty-pass {a PASS report copies the Liberty under a line naming command and commit, and the record beside it} -body {
    set folder [release_folder pass {SIGNOFF PASS whetau-release: 7 passed}]
    set root [file join $scratch pass-tree]
    lassign [whetau::release::copy tt_025C_1v80 $folder $root] liberty record
    set lines [split [whetau::read_file $liberty] \n]
    list [lindex $lines 0] [string equal [join [lrange $lines 1 end] \n] [whetau::read_file [file join $folder whetau_tt_025C_1v80.lib]]] \
        [string equal [whetau::read_file $record] [whetau::read_file [file join $folder release.md]]] [tree_files $root]
} -result {{/* Copied by make liberty from the run of make release CORNERS="tt_025C_1v80" at commit 0123456789ab, which ended SIGNOFF PASS whetau-release: 7 passed */} 1 1 {doc/release/tt_025C_1v80.md liberty/tt_025C_1v80/whetau_tt_025C_1v80.lib}}

test liberty-open {an OPEN report copies the Liberty with the open items in its first line} -body {
    set folder [release_folder open {SIGNOFF OPEN whetau-release (not signed off): 6 passed; open: arcs} \
        {whetau-release:arcs:a/tt_025C_1v80/x whetau-release:arcs:a/tt_025C_1v80/y}]
    lassign [whetau::release::copy tt_025C_1v80 $folder [file join $scratch open-tree]] liberty
    lindex [split [whetau::read_file $liberty] \n] 0
} -result {/* Copied by make liberty from the run of make release CORNERS="tt_025C_1v80" at commit 0123456789ab, which ended SIGNOFF OPEN whetau-release (not signed off): 6 passed; open: arcs, with these items open: whetau-release:arcs:a/tt_025C_1v80/x, whetau-release:arcs:a/tt_025C_1v80/y */}

test liberty-open-without-items {an OPEN report whose record names no open item is refused} -body {
    set folder [release_folder open-none {SIGNOFF OPEN whetau-release (not signed off): 6 passed; open: arcs}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch open-none-tree]
} -returnCodes error -match glob -result {release record */open-none/release.txt names no open item, but the sign-off of tt_025C_1v80 ended OPEN}

test liberty-pass-with-items {a PASS report whose record names open items is refused} -body {
    set folder [release_folder pass-items {SIGNOFF PASS whetau-release: 7 passed} {whetau-release:arcs:x}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch pass-items-tree]
} -returnCodes error -match glob -result {release record */pass-items/release.txt names open items, but the sign-off of tt_025C_1v80 ended PASS}

test liberty-comment-end {a first line that would close its comment early is refused} -body {
    set folder [release_folder comment {SIGNOFF PASS whetau-release: 7 passed */ x}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch comment-tree]
} -returnCodes error -match glob -result {the first line for tt_025C_1v80 would end its comment early: *}

test liberty-missing-report {a missing report is refused} -body {
    set folder [release_folder missing {SIGNOFF PASS whetau-release: 7 passed}]
    file delete [file join $folder signoff.txt]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch missing-tree]
} -returnCodes error -match glob -result {no sign-off report */missing/signoff.txt: run make release for this corner first}

test liberty-fail {a report that ended SIGNOFF FAIL is refused and nothing is written} -body {
    set folder [release_folder fail {SIGNOFF FAIL whetau-release (not signed off): 6 passed; failed: arcs}]
    set root [file join $scratch fail-tree]
    list [catch {whetau::release::copy tt_025C_1v80 $folder $root} message] $message [file exists $root]
} -result {1 {the release sign-off of tt_025C_1v80 ended 'SIGNOFF FAIL whetau-release (not signed off): 6 passed; failed: arcs', so its Liberty is not copied} 0}

test liberty-garbled {a report cut before its verdict is refused} -body {
    set folder [release_folder garbled {arcs: 112 of 112}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch garbled-tree]
} -returnCodes error -match glob -result {sign-off report */garbled/signoff.txt does not end in a verdict line: 'arcs: 112 of 112'}

test liberty-binary-report {a report that ends in binary is quoted escaped and cut to 80 characters} -body {
    set folder [release_folder binary {SIGNOFF PASS whetau-release: 7 passed}]
    set f [open [file join $folder signoff.txt] wb]
    puts -nonewline $f "\x7fELF\x02\x01\x01[string repeat \x00 40]\x1b\[2J[string repeat \xff 40]\n"
    close $f
    catch {whetau::release::copy tt_025C_1v80 $folder [file join $scratch binary-tree]} message
    regexp {does not end in a verdict line: '(.*)'$} $message -> quoted
    list [expr {[string length $quoted] <= 80}] [string match {\\x7fELF\\x02\\x01\\x01\\x00*...} $quoted] [string is ascii $message]
} -result {1 1 1}

test liberty-unknown-verdict {a verdict word the sign-off does not print is refused} -body {
    set folder [release_folder unknown {SIGNOFF GREEN}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch unknown-tree]
} -returnCodes error -match glob -result {*does not end in a verdict line: 'SIGNOFF GREEN'}

test liberty-partial {a PARTIAL report, from a run with --only, is refused} -body {
    set folder [release_folder partial {SIGNOFF PARTIAL whetau-release: 2 passed}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch partial-tree]
} -returnCodes error -match glob -result {*ended 'SIGNOFF PARTIAL whetau-release: 2 passed', so its Liberty is not copied}

test liberty-unreadable {a report that is a folder is refused} -body {
    set folder [release_folder unreadable {SIGNOFF PASS whetau-release: 7 passed}]
    file delete [file join $folder signoff.txt]
    file mkdir [file join $folder signoff.txt]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch unreadable-tree]
} -returnCodes error -match glob -result {sign-off report */unreadable/signoff.txt cannot be read: *is a folder, not a file}

test liberty-changed {a Liberty that changed after its sign-off is refused} -body {
    set folder [release_folder changed {SIGNOFF PASS whetau-release: 7 passed}]
    record_field $folder liberty_sha256 [string repeat 0 64]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch changed-tree]
} -returnCodes error -match glob -result {*whetau_tt_025C_1v80.lib is not the Liberty that was signed off (its digest differs from release.txt)}

test liberty-other-verdict {a record whose verdict line differs from the report's is refused} -body {
    set folder [release_folder verdict {SIGNOFF PASS whetau-release: 7 passed}]
    record_field $folder verdict {SIGNOFF FAIL 3}
    set root [file join $scratch verdict-tree]
    list [catch {whetau::release::copy tt_025C_1v80 $folder $root} message] [string map [list $folder FOLDER] $message] [file exists $root]
} -result {1 {FOLDER/signoff.txt ends 'SIGNOFF PASS whetau-release: 7 passed', but release.txt records 'SIGNOFF FAIL 3'} 0}

test liberty-run-failed {a run whose own checks failed is refused, although its sign-off passed} -body {
    set folder [release_folder runfailed {SIGNOFF PASS whetau-release: 7 passed}]
    record_field $folder run {failed: timed path whetau_flops sync max at tt_025C_1v80 is +6.10% off SPICE}
    set root [file join $scratch runfailed-tree]
    list [catch {whetau::release::copy tt_025C_1v80 $folder $root} message] $message [file exists $root]
} -result {1 {the release run of tt_025C_1v80 failed: timed path whetau_flops sync max at tt_025C_1v80 is +6.10% off SPICE, so its Liberty is not copied} 0}

test liberty-record-no-run {a record without the run's outcome is refused} -body {
    set folder [release_folder norun {SIGNOFF PASS whetau-release: 7 passed}]
    set path [file join $folder release.txt]
    whetau::write_atomic $path [join [lsearch -all -inline -not [split [whetau::read_file $path] \n] run:*] \n]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch norun-tree]
} -returnCodes error -match glob -result {release record */norun/release.txt has no run line}

test liberty-record-passed {a passed run's record says so} -body {
    dict get [whetau::release::read_record [file join [release_folder passed {SIGNOFF PASS whetau-release: 7 passed}] release.txt]] run
} -result passed

test liberty-report-changed {a report that changed after the run, with the same verdict line, is refused} -body {
    set folder [release_folder report {SIGNOFF PASS whetau-release: 7 passed}]
    whetau::write_atomic [file join $folder signoff.txt] "FAIL  lock         0 of 1 items passed, 0 s\nFAIL  logic        0 of 6 items passed, 12 s\nSIGNOFF PASS whetau-release: 7 passed\n"
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch report-tree]
} -returnCodes error -match glob -result {*/report/signoff.txt is not the sign-off report of the release run (its digest differs from release.txt)}

test liberty-no-record {a report without its release record is refused} -body {
    set folder [release_folder norecord {SIGNOFF PASS whetau-release: 7 passed}]
    file delete [file join $folder release.txt]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch norecord-tree]
} -returnCodes error -match glob -result {no release record */norecord/release.txt: run make release for this corner first}

test liberty-record-short {a record without the report's digest is refused} -body {
    set folder [release_folder short {SIGNOFF PASS whetau-release: 7 passed}]
    set path [file join $folder release.txt]
    whetau::write_atomic $path [join [lsearch -all -inline -not -glob [split [whetau::read_file $path] \n] signoff_sha256:*] \n]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch short-tree]
} -returnCodes error -match glob -result {release record */short/release.txt has no signoff_sha256 line}

test liberty-record-twice {a record that gives a field twice is refused} -body {
    set folder [release_folder twice {SIGNOFF PASS whetau-release: 7 passed}]
    set path [file join $folder release.txt]
    whetau::write_atomic $path "[whetau::read_file $path]verdict: SIGNOFF PASS whetau-release: 7 passed\n"
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch twice-tree]
} -returnCodes error -match glob -result {release record */twice/release.txt gives verdict twice}

test liberty-garbled-record {a record line that does not parse is refused} -body {
    set folder [release_folder badrecord {SIGNOFF PASS whetau-release: 7 passed}]
    whetau::write_atomic [file join $folder release.txt] "corner tt_025C_1v80\n"
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch badrecord-tree]
} -returnCodes error -match glob -result {release record */badrecord/release.txt line 1 does not parse: 'corner tt_025C_1v80'}

test liberty-binary-record {a record line in binary is quoted escaped} -body {
    set folder [release_folder binrecord {SIGNOFF PASS whetau-release: 7 passed}]
    whetau::write_atomic [file join $folder release.txt] "\x00\x01corner\x1b\n"
    catch {whetau::release::copy tt_025C_1v80 $folder [file join $scratch binrecord-tree]} message
    lindex [split $message '] 1
} -result {\x00\x01corner\x1b}

test liberty-other-corner {a record of another corner is refused} -body {
    set folder [release_folder othercorner {SIGNOFF PASS whetau-release: 7 passed}]
    record_field $folder corner ss_100C_1v60
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch othercorner-tree]
} -returnCodes error -match glob -result {*is of corner 'ss_100C_1v60', not tt_025C_1v80}

test liberty-no-document {a release folder without its release.md is refused and nothing is written} -body {
    set folder [release_folder nodocument {SIGNOFF PASS whetau-release: 7 passed}]
    file delete [file join $folder release.md]
    set root [file join $scratch nodocument-tree]
    list [catch {whetau::release::copy tt_025C_1v80 $folder $root} message] [string match {no release record */nodocument/release.md:*} $message] \
        [file exists $root]
} -result {1 1 0}

test liberty-document-changed {a release.md that changed after the run is refused} -body {
    set folder [release_folder document {SIGNOFF PASS whetau-release: 7 passed}]
    whetau::write_atomic [file join $folder release.md] "# Release record of tt_025C_1v80, edited\n"
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch document-tree]
} -returnCodes error -match glob -result {*/document/release.md is not the record of the release run (its digest differs from release.txt)}

test liberty-all-checked-first {a corner that is refused stops every copy, although the corner before it passes} -body {
    set release [file join $scratch both-release]
    file mkdir $release
    release_folder [file join both-release tt_025C_1v80] {SIGNOFF PASS whetau-release: 7 passed}
    set root [file join $scratch both-tree]
    list [catch {whetau::release::liberty_command {-corners {tt_025C_1v80 ss_100C_1v60}} $release $root} message] \
        [string match {no sign-off report */both-release/ss_100C_1v60/signoff.txt:*} $message] [file exists $root]
} -result {1 1 0}

test liberty-command-writes {make liberty writes each corner's Liberty and record once all are checked} -body {
    set release [file join $scratch good-release]
    file mkdir $release
    release_folder [file join good-release tt_025C_1v80] {SIGNOFF PASS whetau-release: 7 passed}
    release_folder [file join good-release ss_100C_1v60] {SIGNOFF PASS whetau-corners: 7 passed} {} ss_100C_1v60
    set root [file join $scratch good-tree]
    set written [whetau::release::liberty_command {-corners {tt_025C_1v80 ss_100C_1v60}} $release $root]
    list [llength $written] [tree_files $root]
} -result {4 {doc/release/ss_100C_1v60.md doc/release/tt_025C_1v80.md liberty/ss_100C_1v60/whetau_ss_100C_1v60.lib liberty/tt_025C_1v80/whetau_tt_025C_1v80.lib}}

# OPEN ITEMS OF THE SIGN-OFF
set open_report [file join $::whetau_root tests cases release-open-signoff.txt]

test open-items {the items under each OPEN check are keyed NAME:CHECK:ITEM} -body {
    whetau::release::open_items $open_report
} -result {whetau-release:liberty:tt_025C_1v80/listed whetau-release:logic:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/liberty/Q whetau-release:logic:sky130_fd_sc_hd__dlclkp_2/tt_025C_1v80/liberty/GCLK}

test open-items-last-check {an OPEN check just before the verdict line ends at that line} -body {
    set lines [split [string trimright [whetau::read_file $open_report] \n] \n]
    set at [lsearch -glob $lines "OPEN  liberty *"]
    set moved [concat [lrange $lines 0 $at-1] [lrange $lines $at+2 end-1] [lrange $lines $at $at+1] [lrange $lines end end]]
    whetau::release::open_items [written last-check.txt [join $moved \n]]
} -result {whetau-release:logic:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/liberty/Q whetau-release:logic:sky130_fd_sc_hd__dlclkp_2/tt_025C_1v80/liberty/GCLK whetau-release:liberty:tt_025C_1v80/listed}

test open-items-pass {a report that passed has no open item} -body {
    whetau::release::open_items [written pass-report.txt "PASS  lock         1 of 1 items passed, 0 s\nSIGNOFF PASS whetau-release: 7 passed\n"]
} -result {}

test open-items-unlisted {an OPEN check that the verdict line does not call open fails} -body {
    set text [string map {"open: liberty, logic;" "open: liberty;"} [whetau::read_file $open_report]]
    whetau::release::open_items [written unlisted.txt $text]
} -returnCodes error -match glob -result {*marks liberty, logic OPEN, but its verdict line calls liberty open}

test open-items-missing-check {a check the verdict line calls open, with no OPEN line, fails} -body {
    set text [string map {"OPEN  logic" "PASS  logic"} [whetau::read_file $open_report]]
    whetau::release::open_items [written missing-check.txt $text]
} -returnCodes error -match glob -result {*marks liberty OPEN, but its verdict line calls liberty, logic open}

test open-items-unparsed {a line under an OPEN check that is neither a note nor an open item fails} -body {
    set text [string map {" \[open: dfxtp_4 is written before its configuration lists it\]" ""} [whetau::read_file $open_report]]
    whetau::release::open_items [written unparsed.txt $text]
} -returnCodes error -match glob -result {*line 6, under open check liberty, is not a note or an open item: 'fail tt_025C_1v80/listed: 1 cells *}

test open-items-none {an OPEN check without an open item fails} -body {
    set lines [lsearch -all -inline -not -glob [split [whetau::read_file $open_report] \n] "*tt_025C_1v80/listed*"]
    whetau::release::open_items [written no-items.txt [join $lines \n]]
} -returnCodes error -match glob -result {*open check liberty lists no open item}

test open-items-no-list {an OPEN verdict line without its open checks fails} -body {
    whetau::release::open_items [written no-list.txt "SIGNOFF OPEN whetau-release (not signed off): 6 passed\n"]
} -returnCodes error -match glob -result {*the verdict line names no open check: 'SIGNOFF OPEN whetau-release (not signed off): 6 passed'}

test open-items-missing {a missing report fails} -body {
    whetau::release::open_items [file join $scratch no-report.txt]
} -returnCodes error -match glob -result {no sign-off report *}

# KIT MEDIANS
# The reference CSV is read by lib/whetau/histogram.tcl, whose cases are in tests/histogram.test.
set header "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

test medians-hand {medians per cell and class against a hand calculation} -body {
    set path [written reference.csv [string cat $header \
        "sky130_fd_sc_hd__dfxtp_2,CLK-D,setup_rising,rise_constraint,0 0,110,100\n" \
        "sky130_fd_sc_hd__dfxtp_2,CLK-D,setup_rising,fall_constraint,0 1,80,100\n" \
        "sky130_fd_sc_hd__dfxtp_2,CLK-D,hold_rising,rise_constraint,0 0,-90,-100\n" \
        "sky130_fd_sc_hd__dlxtp_1,GATE-Q,rising_edge,cell_rise,0 0,103,100\n" \
        "sky130_fd_sc_hd__dlxtp_1,GATE-Q,rising_edge,rise_transition,0 0,50,40\n"]]
    set medians [whetau::release::medians [whetau::histogram::read_reference $path]]
    lmap key {{sky130_fd_sc_hd__dfxtp_2 setup} {sky130_fd_sc_hd__dfxtp_2 hold} {sky130_fd_sc_hd__dlxtp_1 delay}
            {sky130_fd_sc_hd__dlxtp_1 slew} {all constraints} {all {delays and slews}}} {
        lassign [dict get $medians $key] median count
        list [format %.4f $median] $count
    }
} -result {{15.0000 2} {10.0000 1} {3.0000 1} {25.0000 1} {10.0000 3} {14.0000 2}}

test figures-read {the sign-off's figures are read from report.json} -body {
    whetau::release::signoff_figures [written report.json "\{\"verdict\": \"PASS\", \"figures\": \{\"a_pct\": 15.09, \"b_pct\": 4.3e0\}, \"checks\": \{\}\}"]
} -result {a_pct 15.09 b_pct 4.3e0}

test figures-missing {a report without a figures object fails} -body {
    whetau::release::signoff_figures [written nofigures.json "\{\"verdict\": \"PASS\"\}"]
} -returnCodes error -match glob -result {*no flat figures object}

# LEFT-OUT TABLES FOR THE FLOP DESIGN
test left-out-names {the run's left-out tables are named as the timing checks name them} -body {
    whetau::release::left_out [dict create cells [dict create \
        sky130_fd_sc_hd__sdfxtp_1 [dict create left_out {{SCE CLK setup_rising rise_constraint} {SCE CLK hold_rising fall_constraint}}] \
        sky130_fd_sc_hd__dlxtp_1 [dict create left_out {{D GATE setup_falling fall_constraint}}] \
        sky130_fd_sc_hd__dfxtp_2 [dict create]]]
} -result {{sky130_fd_sc_hd__sdfxtp_1 SCE setup rise} {sky130_fd_sc_hd__sdfxtp_1 SCE hold fall} {sky130_fd_sc_hd__dlxtp_1 D setup fall}}

test left-out-not-check {a left-out item that is not a setup or hold table edge fails} -body {
    whetau::release::left_out [dict create cells [dict create \
        sky130_fd_sc_hd__dfrtp_4 [dict create left_out {{RESET_B CLK recovery_rising rise_constraint}}]]]
} -returnCodes error -match glob -result {*left-out table 'RESET_B CLK recovery_rising rise_constraint' of sky130_fd_sc_hd__dfrtp_4 is not a setup or hold table edge*}

# OFF-GRID SECTION OF THE RELEASE RECORD
# A run of two dfxtp_2 tables: the rise table on a 4x3 grid has its worst point given error
# (seconds) and the fall table on its own 3x3 grid holds, as characterise collects them.
proc offgrid_run {error {mode both}} {
    set rise [dict create points [list {0.1325 0.1325 1e-10 1.01e-10 1e-12} [list 1 1 2e-10 [expr {2e-10 + $error}] $error]]]
    dict set rise worst [lindex [dict get $rise points] [expr {abs($error) > 1e-12 ? 1 : 0}]]
    set fall [dict create points {{0.255 0.255 -5e-11 -5.2e-11 -2e-12}} worst {0.255 0.255 -5e-11 -5.2e-11 -2e-12}]
    set table [dict create index_1 {0.01 0.255 0.5 1.5} index_2 {0.01 0.5 1.5} rise_constraint {} fall_constraint {} \
        fall_constraint_index_1 {0.01 0.5 1.5} fall_constraint_index_2 {0.01 0.5 1.5}]
    dict create options [dict create -steps {constraint offgrid} -offgrid $mode] cells [dict create sky130_fd_sc_hd__dfxtp_2 \
        [dict create constraints [dict create {D CLK setup_rising} $table] \
            offgrid [dict create {D CLK setup_rising} [dict create rise_constraint $rise fall_constraint $fall]]]]
}

test offgrid-section {the release record gives the worst per class and per table with its grid, and each miss} -body {
    set lines [whetau::release::offgrid_section [offgrid_run 3.01e-12]]
    list [lrange $lines 1 2] [lsearch -inline -glob $lines "| flop data setup rise *"] \
        [lsearch -all -inline -glob $lines "| dfxtp_2 D CLK setup_rising *"] [lsearch -inline -glob $lines "- left out*"]
} -result {{{the interval midpoints along both diagonals of each table, 3 points in 2 tables, bound 3.00 ps.} {1 tables miss.}} {| flop data setup rise | +3.01 ps | 1, 1 | dfxtp_2 D CLK setup_rising rise_constraint |} {{| dfxtp_2 D CLK setup_rising rise_constraint | 4x3 | +3.01 ps | 1, 1 | 200.00 ps | 203.01 ps |} {| dfxtp_2 D CLK setup_rising fall_constraint | 3x3 | -2.00 ps | 0.255, 0.255 | -50.00 ps | -52.00 ps |}} {- left out of the Liberty: dfxtp_2 D CLK setup_rising rise_constraint +3.01 ps at (1, 1) ns, direct 200.00 ps, lookup 203.01 ps}}

test offgrid-section-inside {a table just inside the bound is not listed as left out} -body {
    set lines [whetau::release::offgrid_section [offgrid_run -2.99e-12 main]]
    list [lrange $lines 1 2] [lsearch -all -glob $lines "- left out*"]
} -result {{{the interval midpoints along the main diagonal of each table and the two corners of the cross diagonal, 3 points in 2 tables, bound 3.00 ps.} {0 tables miss.}} {}}

test offgrid-section-unchecked-cell {a cell of the run without the off-grid check fails} -body {
    set run [offgrid_run 1e-12]
    dict set run cells sky130_fd_sc_hd__dlxtp_1 [dict create constraints {}]
    whetau::release::offgrid_section $run
} -returnCodes error -result {release: the run has no off-grid check of sky130_fd_sc_hd__dlxtp_1}

test offgrid-section-no-table {a checked table that the run does not hold fails} -body {
    set run [offgrid_run 1e-12]
    dict unset run cells sky130_fd_sc_hd__dfxtp_2 constraints {D CLK setup_rising} fall_constraint
    whetau::release::offgrid_section $run
} -returnCodes error -result {release: sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising fall_constraint is checked off the grid but has no table in the run}

test offgrid-section-empty {a run whose check holds no table fails} -body {
    set run [offgrid_run 1e-12]
    dict set run cells sky130_fd_sc_hd__dfxtp_2 offgrid {}
    whetau::release::offgrid_section $run
} -returnCodes error -result {release: the run's off-grid check has no table}

test offgrid-section-mode {a run whose off-grid points are neither mode fails} -body {
    whetau::release::offgrid_section [offgrid_run 1e-12 cross]
} -returnCodes error -result {release: the run's off-grid points 'cross' are not one of both, main}

# RELEASE RECORD
# The data of one corner as release::run gathers it, with a sign-off that ended FAIL and wrote no
# reference CSV.
proc corner_data {verdict open} {
    dict create configuration signoff/whetau-release.toml verdict $verdict open $open jobs 988 cached 554 \
        characterise 3995.2 tests {8 passed, 0 failed} checks 67.4 signoff 36.0 \
        reference [file join $::scratch no-reference.csv] report [file join $::scratch no-report.json] \
        run [offgrid_run 1e-12] paths {rows {} misses {}} annotation {} \
        tau [dict create rows [tau_rows 1.0] jobs 12 cached 0] tau_seconds 42.8 tau_summary [file join $::whetau_root tests cases tau-phases.summary]
}

# TAU
# Sides on the resolution model t_n + tau ln(1 + T0/d), judged as the tau run judges them; a
# playback scale of 1.0 puts the held-out points on the curve.
proc tau_side {tau_efold t_n tau T0 {scale 1.0}} {
    set offsets [whetau::resolution::offsets 1e-15 1e-11 9]
    set model {{t_n tau T0 offsets scale} {lmap d $offsets {expr {$scale * ($t_n + $tau * log(1.0 + $T0 / $d))}}}}
    set side [whetau::tau::fitted [dict create balance -4.1e-11 tau_efold $tau_efold] $offsets [apply $model $t_n $tau $T0 $offsets 1.0]]
    set side [whetau::tau::judge $side [apply $model $t_n $tau $T0 [dict get $side heldout] $scale]]
    dict set side effort {transients 39 seconds 14.0 cached 0}
    return $side
}

proc tau_rows {scale} {
    list [list sky130_fd_sc_hd__dfxtp_2 master rise [tau_side 72e-12 324e-12 70.4e-12 2.7e-12] [tau_side 66e-12 287e-12 61.2e-12 3.0e-12]] \
        [list sky130_fd_sc_hd__dfxtp_2 master fall [tau_side 69.5e-12 307e-12 62.3e-12 9.9e-12 $scale] [tau_side 72e-12 325e-12 70.2e-12 9.5e-12]]
}

test tau-section {the record gives every side of each loop, names a row left out, and gives or refuses each flop's MTBF with its reason} -body {
    set lines [whetau::release::tau_section [dict create rows [tau_rows 1.0] jobs 12 cached 0] [file join $::whetau_root tests cases tau-phases.summary]]
    list [llength [lsearch -all -glob $lines "| dfxtp_2 | master | *"]] \
        [lsearch -inline -glob $lines "| dfxtp_2 | master | rise | early | *"] \
        [lsearch -inline -glob $lines "- dfxtp_2 master fall: early side: tau_fit 62.30 ps is 0.896 times*"] \
        [lsearch -all -inline -glob $lines "| dfxtp_2 | rise | *"]
} -match glob -result {4 {| dfxtp_2 | master | rise | early | 72.00 | 70.40 | 0.978 | 324.00 | 2.70 | 1e-15 to 1e-11 | ?0.00 ps (0.00%) | 39 | written |} {- dfxtp_2 master fall: early side: tau_fit 62.30 ps is 0.896 times tau_efold 69.50 ps, outside 10%} {{| dfxtp_2 | rise | 172.00 | 672.00 | 8.121e-01 | given |}}}

# By the formula: exp((500 - 172) / 41.3 + (672 - 500) / 30.1) / (10.5e-12 x 1e9 x 1e8) = 0.812 s,
# the master's tau_fit before CLK falls at 500 ps and the slave's after it.
test tau-section-no-slave {without a slave row, the MTBF past CLK falling is refused with the reason} -body {
    set lines [whetau::release::tau_section [dict create rows [tau_rows 1.0] jobs 12 cached 0] \
        [file join $::whetau_root tests cases tau-dfxtp_2.summary]]
    list [lsearch -all -inline -glob $lines "| dfxtp_2 | rise | *"] [lsearch -all -inline -glob $lines "| dfxtp_2 | fall | *"]
} -match glob -result {{{| dfxtp_2 | rise | 172.00 | 672.00 | none | *past CLK falling*no slave row*}} {{| dfxtp_2 | fall | 181.00 | 681.00 | none | *past CLK falling*no slave row*}}}

test tau-section-playback-miss {a side that misses playback is left out with its error} -body {
    set lines [whetau::release::tau_section [dict create rows [tau_rows 1.07] jobs 12 cached 0] [file join $::whetau_root tests cases tau-phases.summary]]
    lsearch -inline -glob $lines "- dfxtp_2 master fall: early side:*"
} -match glob -result {- dfxtp_2 master fall: early side: tau_fit 62.30 ps is 0.896 times tau_efold 69.50 ps, outside 10%; playback error +* ps (6.54%) at offset *, past 5% or 2 ps}

test tau-section-no-summary {a summary that is not there fails the record} -body {
    whetau::release::tau_section [dict create rows [tau_rows 1.0] jobs 12 cached 0] [file join $scratch no.summary]
} -returnCodes error -match glob -result {*no.summary*}

test document-failed {a record of a failed run says so, with the sign-off's line, and still gives the off-grid check} -body {
    set text [whetau::release::document {make release CORNERS="tt_025C_1v80"} 0123456789ab 8 8 4098.4 tt_025C_1v80 \
        [corner_data {SIGNOFF FAIL whetau-release (not signed off): 6 passed; failed: arcs} {}] \
        {{signoff/whetau-release.toml ended 'SIGNOFF FAIL whetau-release (not signed off): 6 passed; failed: arcs'}}]
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines "The run *"] [lsearch -inline -glob $lines "    SIGNOFF *"] \
        [lsearch -inline -glob $lines "*no kit medians*"] [llength [lsearch -all -glob $lines "| dfxtp_2 D CLK *"]]
} -result {{# Release record of tt_025C_1v80} {The run failed: signoff/whetau-release.toml ended 'SIGNOFF FAIL whetau-release (not signed off): 6 passed; failed: arcs'.} {    SIGNOFF FAIL whetau-release (not signed off): 6 passed; failed: arcs} {The sign-off wrote no reference CSV, so no kit medians are given.} 2}

test document-open {a record of an OPEN run lists the open items} -body {
    set reference [written open-reference.csv [string cat $header \
        "sky130_fd_sc_hd__dfxtp_2,CLK-D,setup_rising,rise_constraint,0 0,110,100\n" \
        "sky130_fd_sc_hd__dfxtp_2,CLK-Q,rising_edge,cell_rise,0 0,103,100\n"]]
    set report [written open-report.json "\{\"figures\": \{\"kit_median_error_tt_025C_1v80_constraints_pct\": 10.0\}\}"]
    set data [corner_data {SIGNOFF OPEN whetau-release (not signed off): 6 passed; open: arcs} {whetau-release:arcs:x whetau-release:arcs:y}]
    dict set data reference $reference
    dict set data report $report
    set lines [split [whetau::release::document make 0123456789ab 8 8 10 tt_025C_1v80 $data {}] \n]
    list [lsearch -inline -glob $lines "The run *"] [lsearch -all -inline -glob $lines "- whetau-release:*"] [lsearch -inline -glob $lines "Over all cells: *"]
} -result {{The run passed its own checks, and its sign-off ended OPEN.} {{- whetau-release:arcs:x} {- whetau-release:arcs:y}} {Over all cells: constraints 10.00% here and 10.00% in the sign-off's kit_median_error_tt_025C_1v80_constraints_pct, and delays and slews 3.00% here and not reported in the sign-off's kit_median_error_tt_025C_1v80_extracted_pct.}}

test document-pass-without-reference {a sign-off that passed without its reference CSV fails} -body {
    whetau::release::document make 0123456789ab 8 8 10 tt_025C_1v80 [corner_data {SIGNOFF PASS whetau-release: 7 passed} {}] {}
} -returnCodes error -match glob -result {the sign-off of tt_025C_1v80 passed but wrote no reference CSV *no-reference.csv}

# ARC CLASSES OF THE RELEASE RECORD
test document-classes {the release record gives the constraint error per arc class, and the classes above 25%} -body {
    set reference [written classes.csv [string cat $header \
        "sky130_fd_sc_hd__dfxtp_2,CLK-D,setup_rising,rise_constraint,0 0,110,100\n" \
        "sky130_fd_sc_hd__dfxtp_2,CLK-D,setup_rising,fall_constraint,0 0,80,100\n" \
        "sky130_fd_sc_hd__dlxtp_1,GATE-D,hold_falling,fall_constraint,0 0,130,100\n" \
        "sky130_fd_sc_hd__dlxtp_1,GATE-Q,rising_edge,cell_rise,0 0,103,100\n"]]
    set lines [whetau::release::classes_section [whetau::histogram::read_reference $reference]]
    set first [lsearch -exact $lines "| arc class | points | median ps | median % |"]
    list [lrange $lines $first+2 end-3] [lindex $lines end-1]
} -result {{{| flop data setup rise | 1 | 10.00 | 10.00% |} {| flop data setup fall | 1 | 20.00 | 20.00% |} {| latch hold fall | 1 | 30.00 | 30.00% |}} {Arc classes above 25%: latch hold fall (30.00%).}}

removeDirectory release-command
cleanupTests
