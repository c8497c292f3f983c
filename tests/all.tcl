set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# A failing test named in tests/misses is a listed miss, printed and counted apart from failures.
set misses {}
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set f [open $missfile]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $f
}

# ALONGSIDE
# These files spend most of their time in ngspice and write only to the cache and to folders of
# their own, so they run side by side, as many at once as there are cores, before the rest run
# one at a time. Their output is printed in file order with the others.
set alongside {balance.test constraint_kinds.test constraint_runs.test convergence.test paths.test scan_data_level.test scan_mode_store.test slave.test tau.test timeline.test}
set files [lsort [glob -directory $here $pattern]]
set slots 1
if {![catch {exec nproc} cores] && [string is integer -strict $cores] && $cores > 1} {
    set slots $cores
}
set queue [lmap file $files {expr {[file tail $file] in $alongside ? $file : [continue]}}]
set running 0
array set outputs {}

proc launch {} {
    while {$::running < $::slots && [llength $::queue]} {
        set file [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        set channel [open |[list [info nameofexecutable] $file -verbose e 2>@1] r]
        fconfigure $channel -blocking 0
        set ::outputs($file) ""
        fileevent $channel readable [list collect $channel $file]
        incr ::running
    }
}

proc collect {channel file} {
    append ::outputs($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set ::outputs($file) [string trimright $::outputs($file) \n]
    puts "finished [file tail $file] (side by side)"
    flush stdout
    incr ::running -1
    launch
}

launch
while {$running > 0} {
    vwait running
}

set passed 0
set failed 0
set failures {}
set listed {}
set crashed {}
foreach file $files {
    puts "== [file tail $file]"
    flush stdout
    if {[info exists outputs($file)]} {
        set output $outputs($file)
    } else {
        catch {exec [info nameofexecutable] $file -verbose e 2>@1} output
    }
    puts $output
    set totals [regexp -all -inline -line {^[^\n]*Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $totals] != 5} {
        lappend crashed [file tail $file]
        incr failed
        continue
    }
    lassign $totals - total pass skip fail
    incr passed $pass
    if {$skip > 0} {
        lappend crashed "[file tail $file] ($skip skipped)"
        incr failed $skip
    }
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {$name in $misses} {
            lappend listed $name
        } else {
            lappend failures $name
            incr failed
        }
    }
}

# a listed miss that passed is reported only on a whole run, where every file was run
foreach name $misses {
    if {$pattern eq "*.test" && $name ni $listed} {
        puts "listed miss $name did not fail: remove it from tests/misses"
        incr failed
    }
}
if {[llength $crashed]} {
    puts "files that did not finish or skipped: [join $crashed {, }]"
}
if {[llength $listed]} {
    puts "listed misses ([llength $listed]): [join $listed {, }]"
}
if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
