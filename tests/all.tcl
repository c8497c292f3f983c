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

set passed 0
set failed 0
set failures {}
set listed {}
set crashed {}
foreach file [lsort [glob -directory $here $pattern]] {
    puts "== [file tail $file]"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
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
