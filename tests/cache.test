source [file join [file dirname [info script]] common.tcl]

set cases [file join $::whetau_root tests cases cache]
set scratch_count 0

proc scratch {} {
    global scratch_count
    return [makeDirectory whetau-cache-[incr scratch_count]]
}

set ::env(WHETAU_CACHE) [file join [scratch] cache]

# Each key is computed in its own tclsh, so no digest is remembered between them.
proc fresh_key {deckfile} {
    set script "source [list [file join $::whetau_root lib whetau whetau.tcl]]\nputs \[whetau::cache::key \[whetau::read_file [list $deckfile]\]\]\n"
    return [exec [info nameofexecutable] << $script]
}

# CLOSURE

test closure-nested {closure follows a nested include and only the chosen .lib section} -body {
    set text "* deck\n.include [file join $cases top.inc]\n.LIB \"[file join $cases models.lib]\" tt\n.end\n"
    lmap path [whetau::cache::closure $text] {string range $path [string length $cases/] end}
} -result {models.lib sub/nested.inc top.inc tt.inc}

test closure-other-section {the other section brings its own include} -body {
    set text ".lib '[file join $cases models.lib]' ff\n"
    lmap path [whetau::cache::closure $text] {file tail $path}
} -result {ff.inc models.lib}

test closure-relative-deck {a relative name in the deck text resolves against the current folder} -body {
    set here [pwd]
    cd $cases
    try {
        whetau::cache::closure ".include sub/nested.inc\n"
    } finally {
        cd $here
    }
} -result [list [file join $cases sub nested.inc]]

test closure-comment {a commented include is not followed} -body {
    whetau::cache::closure "* .include /nothere/x.inc\n"
} -result {}

test closure-missing {a missing include fails and names the file} -body {
    whetau::cache::closure ".include [file join $cases nothere.inc]\n"
} -returnCodes error -match glob -result "*[file join $cases nothere.inc]*does not exist"

test closure-missing-nested {a missing nested include names the file and the one that names it} -body {
    whetau::cache::closure ".include [file join $cases broken.inc]\n"
} -returnCodes error -match glob -result "*[file join $cases nothere.inc] (named in [file join $cases broken.inc])*"

test closure-missing-section {a .lib section that is not in the file fails} -body {
    whetau::cache::closure ".lib [file join $cases models.lib] xx\n"
} -returnCodes error -match glob -result "*section xx not found in [file join $cases models.lib]*"

test closure-lib-without-section {a .lib call without a section fails} -body {
    whetau::cache::closure ".lib [file join $cases models.lib]\n"
} -returnCodes error -match glob -result "*'.lib [file join $cases models.lib]' in the deck text names no section"

# DIGEST AND VERSION

test digest-content {digest is the SHA-256 of the file} -body {
    set path [file join [scratch] abc.txt]
    whetau::write_atomic $path "abc\n"
    whetau::cache::digest $path
} -result edeaaff3f1774ad2888673770c6d64097e391bc362d7d6fb34982ddf0efd18cb

test digest-size-change {a change of size under the same path is seen in one process} -body {
    set path [file join [scratch] abc.txt]
    whetau::write_atomic $path "abc\n"
    set first [whetau::cache::digest $path]
    whetau::write_atomic $path "abcd\n"
    expr {[whetau::cache::digest $path] ne $first}
} -result 1

test digest-missing {a missing file fails} -body {
    whetau::cache::digest [file join $cases nothere.inc]
} -returnCodes error -match glob -result "*nothere.inc*"

test version-line {the version line names ngspice} -body {
    whetau::cache::ngspice_version
} -match glob -result {*ngspice-*}

test version-no-ngspice {ngspice missing from PATH fails} -body {
    set script "source [list [file join $::whetau_root lib whetau whetau.tcl]]\nwhetau::cache::ngspice_version\n"
    catch {exec env PATH=/nonexistent [info nameofexecutable] << $script 2>@1} output
    set output
} -match glob -result {*ngspice --version failed*}

# KEY

test key-include-change {the key changes when an included file changes under the same path} -body {
    set folder [scratch]
    set include [file join $folder load.inc]
    set deck [file join $folder deck.sp]
    whetau::write_atomic $include "c1 mid 0 1p\n"
    whetau::write_atomic $deck "* deck\n.include $include\n.end\n"
    set before [fresh_key $deck]
    whetau::write_atomic $include "c1 mid 0 2p\n"
    set after [fresh_key $deck]
    list [regexp {^[0-9a-f]{64}$} $before] [expr {$before ne $after}]
} -result {1 1}

test key-unchanged {the key is the same in two processes when nothing changed} -body {
    set folder [scratch]
    set include [file join $folder load.inc]
    set deck [file join $folder deck.sp]
    whetau::write_atomic $include "c1 mid 0 1p\n"
    whetau::write_atomic $deck "* deck\n.include $include\n.end\n"
    expr {[fresh_key $deck] eq [fresh_key $deck]}
} -result 1

test key-deck-text {the key follows the deck text} -body {
    set one [whetau::cache::key "* deck\nr1 a 0 1k\n"]
    set two [whetau::cache::key "* deck\nr1 a 0 2k\n"]
    list [expr {$one eq [whetau::cache::key "* deck\nr1 a 0 1k\n"]}] [expr {$one ne $two}]
} -result {1 1}

test key-missing-include {the key of a deck with a missing include fails} -body {
    whetau::cache::key ".include [file join $cases nothere.inc]\n"
} -returnCodes error -match glob -result "*nothere.inc*"

# STORE

set key_a [string repeat a 64]
set key_b [string repeat b 64]

test store-round-trip {a stored entry comes back} -body {
    whetau::cache::put $key_a {vmid 9.000000e-01 tmid 5.0e-10}
    list [whetau::cache::get $key_a] [file exists [file join $::env(WHETAU_CACHE) aa $key_a]]
} -result {{vmid 9.000000e-01 tmid 5.0e-10} 1}

test store-miss {an absent entry is a miss} -body {
    whetau::cache::get [string repeat c 64]
} -result {}

test store-garbled-line {an entry with a line that does not parse is a miss and is removed} -body {
    whetau::cache::put $key_b {vmid 0.9}
    set path [whetau::cache::entry $key_b]
    whetau::write_atomic $path "vmid 0.9\ntmid\n"
    list [whetau::cache::get $key_b] [file exists $path]
} -result {{} 0} -errorOutput "*garbled line 2*\n" -match glob

test store-garbled-value {an entry with a value that is not a number is a miss} -body {
    whetau::cache::put $key_b {vmid 0.9}
    whetau::write_atomic [whetau::cache::entry $key_b] "vmid high\n"
    whetau::cache::get $key_b
} -result {} -errorOutput "*garbled line 1: vmid high*" -match glob

test store-empty-entry {an empty entry is a miss} -body {
    whetau::write_atomic [whetau::cache::entry $key_b] ""
    whetau::cache::get $key_b
} -result {} -errorOutput "*no figures*" -match glob

test store-put-not-number {a value that is not a number is not stored} -body {
    whetau::cache::put $key_b {vmid nan}
} -returnCodes error -match glob -result {*vmid*}

test store-put-empty {an empty figures dict is not stored} -body {
    whetau::cache::put $key_b {}
} -returnCodes error -match glob -result {*non-empty*}

test store-bad-key {a key that is not 64 hex digits fails} -body {
    whetau::cache::get [string repeat a 63]
} -returnCodes error -match glob -result {*not 64 hex digits*}

test store-dir-default {without WHETAU_CACHE the cache is build/cache} -body {
    set saved $::env(WHETAU_CACHE)
    unset ::env(WHETAU_CACHE)
    try {
        whetau::cache::dir
    } finally {
        set ::env(WHETAU_CACHE) $saved
    }
} -result [whetau::builddir cache]

# A GIVEN FOLDER
# Two characterisations in fresh processes with -cache, the environment pointing elsewhere: the
# first fills the given folder and the second reads every job from it.
proc characterise_into {cache out} {
    set status [catch {exec [info nameofexecutable] [file join $::whetau_root bin whetau] characterise \
        -cells dfxtp_2 -steps capacitance -out $out -cache $cache -jobs 2 2>@1} output]
    if {$status || ![regexp {\((\d+) jobs, (\d+) cached} $output -> jobs cached]} {
        error "characterisation failed: $output"
    }
    return [list $jobs $cached]
}

test store-dir-given {-cache fills the given folder and a second run reads it} -setup {
    set dir [scratch]
    set elsewhere $::env(WHETAU_CACHE)
    set before [llength [glob -nocomplain -directory $elsewhere */*]]
} -body {
    set first [characterise_into [file join $dir given] [file join $dir out1]]
    set entries [llength [glob -nocomplain -directory [file join $dir given] */*]]
    set second [characterise_into [file join $dir given] [file join $dir out2]]
    list $first $entries $second [expr {[llength [glob -nocomplain -directory $elsewhere */*]] - $before}] \
        [string equal [whetau::read_file [file join $dir out1 whetau_tt_025C_1v80.lib]] [whetau::read_file [file join $dir out2 whetau_tt_025C_1v80.lib]]]
} -result {{2 0} 2 {2 2} 0 1}

test store-dir-variable {the folder set by -cache wins over WHETAU_CACHE} -body {
    set whetau::cache::folder [file join [scratch] chosen]
    try {
        string equal [whetau::cache::dir] $whetau::cache::folder
    } finally {
        set whetau::cache::folder ""
    }
} -result 1

# ENTRY DIGEST

set saved_cache $::env(WHETAU_CACHE)
set digest_cache [makeDirectory digest-cache [scratch]]
set ::env(WHETAU_CACHE) $digest_cache

# Replaces the one place where old stands in a stored entry. An edit that finds nothing to
# replace is an error, so a test cannot pass on an entry it never damaged.
proc damage {key old new} {
    set path [whetau::cache::entry $key]
    set text [whetau::read_file $path]
    set at [string first $old $text]
    if {$at < 0 || [string last $old $text] != $at} {
        error "'$old' does not stand exactly once in $path"
    }
    set f [open $path w]
    puts -nonewline $f [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    close $f
}

proc removed {key reason} {
    return "cache: removed [file join $::digest_cache [string range $key 0 1] $key] ($reason)\n"
}

set key_d [string repeat d 64]
set delay_row [join [split [string trim [whetau::read_file [file join $cases delay_row.txt]]]]]

test entry-digest-line {the last line of an entry is the SHA-256 of its figure lines} -body {
    whetau::cache::put $key_a {vmid 9.000000e-01 tmid 5.0e-10}
    whetau::read_file [whetau::cache::entry $key_a]
} -result "vmid 9.000000e-01\ntmid 5.0e-10\nsha256 cb44b67b460c83ca482b3969e1acef66ab0bd1fc13e153e74e51c06bb97f4c14\n"

test entry-damaged-capacitance {a capacitance cut to 2.03 still parses, is removed and is not returned} -body {
    whetau::cache::put $key_d {rise_capacitance 2.04311E-15 fall_capacitance 2.03452E-15}
    damage $key_d "fall_capacitance 2.03452E-15" "fall_capacitance 2.03"
    list [whetau::cache::get $key_d] [file exists [whetau::cache::entry $key_d]]
} -result {{} 0} -errorOutput [removed $key_d "digest mismatch"]

test entry-changed-delay {a delay row with one cell_rise lowered below its neighbour is removed} -body {
    whetau::cache::put $key_d $delay_row
    set before [whetau::cache::get $key_d]
    damage $key_d "cell_rise_3 4.79396E-10" "cell_rise_3 4.39396E-10"
    list [expr {$before eq $delay_row}] [whetau::cache::get $key_d] [file exists [whetau::cache::entry $key_d]]
} -result {1 {} 0} -errorOutput [removed $key_d "digest mismatch"]

test entry-no-digest {an entry whose digest line was taken out is removed} -body {
    whetau::cache::put $key_d {vmid 9.000000e-01}
    damage $key_d "sha256 [whetau::cache::hash "vmid 9.000000e-01\n"]\n" ""
    list [whetau::cache::get $key_d] [file exists [whetau::cache::entry $key_d]]
} -result {{} 0} -errorOutput [removed $key_d "no digest line"]

test entry-garbled-digest {a digest that is not 64 hex digits is removed and named} -body {
    set answers {}
    foreach digest {0123 cb44b67b460c83ca482b3969e1acef66ab0bd1fc13e153e74e51c06bb97f4c1g} {
        whetau::cache::put $key_d {vmid 9.000000e-01}
        set path [whetau::cache::entry $key_d]
        whetau::write_atomic $path "vmid 9.000000e-01\nsha256 $digest\n"
        lappend answers [whetau::cache::get $key_d] [file exists $path]
    }
    set answers
} -result {{} 0 {} 0} -errorOutput [removed $key_d "garbled digest line 2: sha256 0123"][removed \
    $key_d "garbled digest line 2: sha256 cb44b67b460c83ca482b3969e1acef66ab0bd1fc13e153e74e51c06bb97f4c1g"]

test entry-line-after-digest {a figure line after the digest line is removed} -body {
    whetau::cache::put $key_d {vmid 9.000000e-01}
    set path [whetau::cache::entry $key_d]
    set f [open $path a]
    puts $f "tmid 5.0e-10"
    close $f
    list [whetau::cache::get $key_d] [file exists $path]
} -result {{} 0} -errorOutput [removed $key_d "line 3 after the digest line"]

test entry-figure-name {a figure named sha256 is not stored} -body {
    whetau::cache::put $key_d {sha256 1.0}
} -returnCodes error -match glob -result {*figure 'sha256'*cannot be stored}

test entry-pool-rerun {a damaged divider entry is simulated again and gives the right figure} -body {
    set deck [whetau::read_file [file join $::whetau_root tests cases pool divider.sp]]
    set job [dict create id divider deck $deck figures {vmid} may_fail {}]
    set first [dict get [whetau::pool::run [list $job] -jobs 1 -cache 1 -label test] divider]
    set key [whetau::pool::job_key $job]
    damage $key "vmid 9.000000e-01" "vmid 9.000000e+01"
    set second [dict get [whetau::pool::run [list $job] -jobs 1 -cache 1 -label test] divider]
    list [dict get $first cached] [dict get $second status] [dict get $second cached] \
        [dict get $second figures] [whetau::cache::get $key]
} -result {0 ok 0 {vmid 9.000000e-01} {vmid 9.000000e-01}} -match glob -errorOutput \
    "test: 1 done, 0 cached, 0 failed of 1\ncache: removed $digest_cache/*/* (digest mismatch)\ntest: 1 done, 0 cached, 0 failed of 1\n"

removeDirectory digest-cache [file dirname $digest_cache]
set ::env(WHETAU_CACHE) $saved_cache

# PLANTED FAULT

# Runs key-include-change in a copy of lib/ and tests/, with or without the patch.
proc key_test_in_copy {patched} {
    set copy [scratch]
    file copy [file join $::whetau_root lib] [file join $::whetau_root tests] $copy
    if {$patched} {
        exec patch -p1 -s -d $copy -i [file join $copy tests faults cache_key_without_models.patch]
    }
    # tcltest takes no options from argv once common.tcl has called configure
    set driver "package require tcltest\ntcltest::configure -match key-include-change\nsource [list [file join $copy tests cache.test]]\n"
    catch {exec [info nameofexecutable] << $driver 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        return "no totals: $output"
    }
    return [list passed $passed failed $failed]
}

test fault-key-without-models {the planted key bug makes key-include-change fail, and the unpatched copy passes} -body {
    list [key_test_in_copy 1] [key_test_in_copy 0]
} -result {{passed 0 failed 1} {passed 1 failed 0}}

cleanupTests
