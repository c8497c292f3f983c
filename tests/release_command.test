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
} -result 3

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
    set first [string first {cell ("sky130_fd_sc_hd__dlxtp_1")} $text]
    set group [string range $text $first [expr {[string first {cell ("sky130_fd_sc_hd__dlclkp_2")} $text] - 1}]]
    set copy [string map {sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtp_2} $group]
    set path [written extra.lib [string range $text 0 $first-1]$copy[string range $text $first end]]
    whetau::release::compare_cells whetau.toml [whetau::release::configured_cells $sample_configuration] extra.lib [whetau::release::liberty_cells $path]
} -returnCodes error -result {extra.lib holds sky130_fd_sc_hd__dlxtp_2, which whetau.toml does not list}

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
# The main job of the sample's first cell reads every job from the cache that make test filled.
# A Liberty already in build/lib is moved aside for the run and put back after it.
test folders-main-after-sample {make characterise after make test leaves the sample Liberty byte-identical} -setup {
    set main [whetau::builddir lib tt_025C_1v80]
    set aside [file join $scratch main-aside]
    if {[file exists $main]} {
        file rename $main $aside
    }
} -body {
    set before [whetau::cache::hash [whetau::read_file $sample_liberty]]
    set status [catch {exec make -C $::whetau_root characterise CELLS=dfxtp_2 2>@1} output]
    if {$status} {
        error "make characterise failed: $output"
    }
    list [string equal $before [whetau::cache::hash [whetau::read_file $sample_liberty]]] \
        [whetau::release::liberty_cells [file join $main whetau_tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $main
    if {[file exists $aside]} {
        file rename $aside $main
    }
} -result {1 sky130_fd_sc_hd__dfxtp_2}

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

# MAKE LIBERTY
# A scratch release folder with a Liberty, its record and a sign-off report ending in the given line.
proc release_folder {name last {digest ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set liberty [file join $folder whetau_tt_025C_1v80.lib]
    whetau::write_atomic $liberty "library (\"whetau_tt_025C_1v80\") \{\n  cell (\"a\") \{\n  \}\n\}\n"
    if {$digest eq ""} {
        set digest [whetau::cache::digest $liberty]
    }
    whetau::write_atomic [file join $folder release.txt] [whetau::release::record_text [dict create corner tt_025C_1v80 \
        commit 0123456789ab command {make release CORNERS="tt_025C_1v80"} cores 2 liberty_sha256 $digest verdict $last]]
    if {$last ne ""} {
        whetau::write_atomic [file join $folder signoff.txt] "lock: pass\n$last\n"
    }
    return $folder
}

test liberty-pass {a PASS report copies the Liberty under a line naming command and commit} -body {
    set folder [release_folder pass {SIGNOFF PASS whetau-release: 7 passed}]
    set target [whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty pass.lib]]
    set lines [split [whetau::read_file $target] \n]
    list [lindex $lines 0] [string equal [join [lrange $lines 1 end] \n] [whetau::read_file [file join $folder whetau_tt_025C_1v80.lib]]]
} -result {{/* Copied by make liberty from the run of make release CORNERS="tt_025C_1v80" at commit 0123456789ab, which ended SIGNOFF PASS whetau-release: 7 passed */} 1}

test liberty-open {an OPEN report copies the Liberty} -body {
    set folder [release_folder open {SIGNOFF OPEN whetau-release: 6 passed, 1 pending}]
    file exists [whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty open.lib]]
} -result 1

test liberty-missing-report {a missing report is refused} -body {
    set folder [release_folder missing ""]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty missing.lib]
} -returnCodes error -match glob -result {no sign-off report */missing/signoff.txt: run make release for this corner first}

test liberty-fail {a report that ended SIGNOFF FAIL is refused and nothing is written} -body {
    set folder [release_folder fail {SIGNOFF FAIL whetau-release: 6 passed, 1 failed}]
    list [catch {whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty fail.lib]} message] $message \
        [file exists [file join $scratch liberty fail.lib]]
} -result {1 {the release sign-off of tt_025C_1v80 ended 'SIGNOFF FAIL whetau-release: 6 passed, 1 failed', so its Liberty is not copied} 0}

test liberty-garbled {a report cut before its verdict is refused} -body {
    set folder [release_folder garbled {arcs: 112 of 112}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty garbled.lib]
} -returnCodes error -match glob -result {sign-off report */garbled/signoff.txt does not end in a verdict line: 'arcs: 112 of 112'}

test liberty-unknown-verdict {a verdict word the sign-off does not print is refused} -body {
    set folder [release_folder unknown {SIGNOFF GREEN}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty unknown.lib]
} -returnCodes error -match glob -result {*does not end in a verdict line: 'SIGNOFF GREEN'}

test liberty-partial {a PARTIAL report, from a run with --only, is refused} -body {
    set folder [release_folder partial {SIGNOFF PARTIAL whetau-release: 2 passed}]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty partial.lib]
} -returnCodes error -match glob -result {*ended 'SIGNOFF PARTIAL whetau-release: 2 passed', so its Liberty is not copied}

test liberty-unreadable {a report that is a folder is refused} -body {
    set folder [release_folder unreadable ""]
    file mkdir [file join $folder signoff.txt]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty unreadable.lib]
} -returnCodes error -match glob -result {sign-off report */unreadable/signoff.txt cannot be read: *is a folder, not a file}

test liberty-changed {a Liberty that changed after its sign-off is refused} -body {
    set folder [release_folder changed {SIGNOFF PASS whetau-release: 7 passed} [string repeat 0 64]]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty changed.lib]
} -returnCodes error -match glob -result {*whetau_tt_025C_1v80.lib is not the Liberty that was signed off (its digest differs from release.txt)}

test liberty-no-record {a report without its release record is refused} -body {
    set folder [release_folder norecord {SIGNOFF PASS whetau-release: 7 passed}]
    file delete [file join $folder release.txt]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty norecord.lib]
} -returnCodes error -match glob -result {no release record */norecord/release.txt: run make release for this corner first}

test liberty-garbled-record {a record line that does not parse is refused} -body {
    set folder [release_folder badrecord {SIGNOFF PASS whetau-release: 7 passed}]
    whetau::write_atomic [file join $folder release.txt] "corner tt_025C_1v80\n"
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty badrecord.lib]
} -returnCodes error -match glob -result {release record */badrecord/release.txt line 1 does not parse: corner tt_025C_1v80}

test liberty-other-corner {a record of another corner is refused} -body {
    set folder [release_folder othercorner {SIGNOFF PASS whetau-release: 7 passed}]
    set record [whetau::read_file [file join $folder release.txt]]
    whetau::write_atomic [file join $folder release.txt] [string map {"corner: tt_025C_1v80" "corner: ss_100C_1v60"} $record]
    whetau::release::copy tt_025C_1v80 $folder [file join $scratch liberty othercorner.lib]
} -returnCodes error -match glob -result {*is of corner ss_100C_1v60, not tt_025C_1v80}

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

removeDirectory release-command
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

# OFF-GRID SECTION OF DOC/RELEASE.MD
set offgrid_report [string cat \
    "command: bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2\n" \
    "sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint index ns: 0.01 0.255 0.5 1.5 | 0.01 0.5 1.5\n" \
    "sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising fall_constraint index ns: 0.01 0.5 1.5 | 0.01 0.5 1.5\n" \
    "off-grid check: 2 tables, 8 points, bound 3.00 ps, 1 tables miss\n" \
    "off-grid points: the interval midpoints along both diagonals of each table\n" \
    "off-grid table sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint worst +1.20 ps at (0.1325, 1) ns, direct 150.00 ps, lookup 151.20 ps; points: x\n" \
    "off-grid table sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising fall_constraint worst -3.40 ps at (1, 1) ns, direct 300.00 ps, lookup 296.60 ps; points: x\n" \
    "off-grid class flop data setup fall worst -3.40 ps at (1, 1) ns, direct 300.00 ps, lookup 296.60 ps in sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising fall_constraint\n" \
    "off-grid class flop data setup rise worst +1.20 ps at (0.1325, 1) ns, direct 150.00 ps, lookup 151.20 ps in sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint\n" \
    "off-grid miss, left out of the Liberty: sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising fall_constraint -3.40 ps at (1, 1) ns, direct 300.00 ps, lookup 296.60 ps\n"]

test offgrid-section {the release record gives the worst per class and per table with its grid, and each miss} -body {
    set lines [whetau::release::offgrid_section [written offgrid.report $offgrid_report]]
    list [lsearch -inline -glob $lines "| flop data setup fall *"] [lsearch -inline -glob $lines "| dfxtp_2 D CLK setup_rising rise_constraint *"] \
        [lsearch -inline -glob $lines "- left out*"]
} -result {{| flop data setup fall | -3.40 ps | 1, 1 | dfxtp_2 D CLK setup_rising fall_constraint |} {| dfxtp_2 D CLK setup_rising rise_constraint | 4x3 | +1.20 ps | 0.1325, 1 | 150.00 ps | 151.20 ps |} {- left out of the Liberty: dfxtp_2 D CLK setup_rising fall_constraint -3.40 ps at (1, 1) ns, direct 300.00 ps, lookup 296.60 ps}}

test offgrid-section-missing {a report without the off-grid check line fails} -body {
    whetau::release::offgrid_section [written no-offgrid.report "command: x\n"]
} -returnCodes error -match glob -result {*has no off-grid check line}

test offgrid-section-no-points {a report without the line that says where the points lie fails} -body {
    set lines [lsearch -all -inline -not -glob [split $offgrid_report \n] "off-grid points: *"]
    whetau::release::offgrid_section [written no-points.report [join $lines \n]]
} -returnCodes error -match glob -result {*has no off-grid points line}

test offgrid-section-where {the record says where the points lie} -body {
    lindex [whetau::release::offgrid_section [written offgrid.report $offgrid_report]] 1
} -result {the interval midpoints along both diagonals of each table, 8 points in 2 tables, bound 3.00 ps.}

test offgrid-section-short {a report with fewer table lines than the check names fails} -body {
    set short [join [lsearch -all -inline -not -glob [split $offgrid_report \n] "off-grid table *fall_constraint*"] \n]
    whetau::release::offgrid_section [written short.report $short]
} -returnCodes error -match glob -result {*names 2 tables, and 1 table lines and 2 class lines were read}

# ARC CLASSES OF DOC/RELEASE.MD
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
