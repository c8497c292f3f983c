source [file join [file dirname [info script]] common.tcl]

set divider [file join $::whetau_root tests cases pool divider.sp]
set scratch [makeDirectory whetau-interrupt]

# JOBS

# The test and its children build the same four dividers from this text, so the keys agree.
set jobs_text {
    proc divider_jobs {divider} {
        set text [whetau::read_file $divider]
        set jobs {}
        foreach rbot {1k 2k 3k 4k} {
            lappend jobs [dict create id $rbot deck [string map [list rbot=1k rbot=$rbot] $text] \
                figures {vmid} may_fail {}]
        }
        return $jobs
    }
}
eval $jobs_text
set expected {1k 9.000000e-01 2k 1.200000e+00 3k 1.350000e+00 4k 1.440000e+00}

proc start_child {launcher} {
    set script "source [list [file join $::whetau_root lib whetau whetau.tcl]]\n$::jobs_text\n"
    append script "set results \[whetau::pool::run \[divider_jobs [list $::divider]\] -jobs 2 -cache 1 -label child -launcher [list $launcher]\]\n"
    append script "puts \"RESULT \$results\"\n"
    return [open |[list [info nameofexecutable] << $script 2>@1] r]
}

# PROCESSES

proc children {pid} {
    if {[catch {exec ps -o pid= --ppid $pid} found]} {
        error "no child processes of $pid: $found"
    }
    return [string trim $found]
}

# A zombie counts as ended, because an orphan waits for pid 1 to reap it.
proc alive {pid} {
    if {[catch {
        set f [open /proc/$pid/stat]
        set stat [read $f]
        close $f
    }]} {
        return 0
    }
    set state [lindex [string range $stat [string last ")" $stat]+1 end] 0]
    return [expr {$state ni {Z X}}]
}

# CACHE

proc entries {cache} {
    lmap path [glob -nocomplain -directory $cache -type f */*] {
        if {![regexp {^[0-9a-f]{64}$} [file tail $path]]} continue
        set path
    }
}

# Every file must be an entry of one of the jobs and read back with its figure, with no removal.
# A temporary file of the child's own write_atomic may be left when the kill lands mid-write.
proc check_entries {cache child} {
    set owners [dict create]
    foreach job [divider_jobs $::divider] {
        dict set owners [whetau::pool::job_key $job] [dict get $job id]
    }
    set finished {}
    set bad {}
    foreach path [lsort [glob -nocomplain -directory $cache -type f */*]] {
        set name [file tail $path]
        if {[regexp "^\[0-9a-f\]{64}\\.tmp$child\$" $name]} {
            continue
        }
        if {![dict exists $owners $name]} {
            lappend bad "stray file $name"
            continue
        }
        set id [dict get $owners $name]
        set figures [whetau::cache::get $name]
        if {$figures ne [list vmid [dict get $::expected $id]]} {
            lappend bad "$id: '$figures'"
        }
        lappend finished $id
    }
    return [list [lsort $finished] $bad]
}

# RUNS

# Runs the four jobs in a child with each job held back a second, kills the child with the
# signal once an entry is written, then reruns them in a second child.
proc interrupt {signal} {
    set cache [makeDirectory cache-$signal $::scratch]
    set saved [expr {[info exists ::env(WHETAU_CACHE)] ? [list $::env(WHETAU_CACHE)] : {}}]
    set ::env(WHETAU_CACHE) $cache
    set orphans {}
    set child ""
    try {
        set channel [start_child [list sh -c {sleep 1; exec "$@"} sh]]
        set child [pid $channel]

        # wait for the first entry
        for {set poll 0} {$poll < 250 && ![llength [entries $cache]]} {incr poll} {
            after 20
        }
        if {![llength [entries $cache]]} {
            exec kill -TERM $child
            catch {close $channel}
            error "no cache entry after $poll polls"
        }
        set orphans [children $child]
        exec kill -$signal $child
        set output [read $channel]
        catch {close $channel} message options
        set code [dict get $options -errorcode]
        set killed [list [lindex $code 0] [lindex $code 2]]
        if {[lindex $killed 0] ne "CHILDKILLED"} {
            set killed "not killed: $output"
        }

        # Only the child is signalled. Its workers pass to pid 1 and end when they next write to
        # the closed pipe, so the rerun waits for them to stay within three ngspice at once.
        for {set poll 0} {$poll < 150} {incr poll} {
            set running {}
            foreach pid $orphans {
                if {[alive $pid]} {
                    lappend running $pid
                }
            }
            if {![llength $running]} {
                break
            }
            after 20
        }
        foreach pid $running {
            catch {exec kill -KILL $pid}
        }

        lassign [check_entries $cache $child] finished bad
        set between [expr {[llength $finished] >= 1 && [llength $finished] < 4}]

        # Only the deck and log of a job cut short may stay in the killed run's folder. A run in
        # another process may have swept the folder already.
        set left {}
        foreach path [glob -nocomplain -directory [whetau::builddir run] -type f ????????-??????-$child-*/*/*] {
            if {[file tail $path] ni {deck.sp job.log}} {
                lappend left [file tail $path]
            }
        }

        # rerun
        set channel [start_child {}]
        set output [read $channel]
        close $channel
        if {![regexp -line {^RESULT (.*)$} $output -> results]} {
            error "rerun printed no RESULT line: $output"
        }
        set swept [expr {![llength [glob -nocomplain -directory [whetau::builddir run] ????????-??????-$child-*]]}]
        set cached {}
        set figures {}
        foreach id [dict keys $::expected] {
            set result [dict get $results $id]
            if {[dict get $result status] eq "ok"} {
                if {[dict get $result cached]} {
                    lappend cached $id
                }
                dict set figures $id [dict get $result figures vmid]
            }
        }
        return [list $killed [llength $running] $between \
            [expr {[llength $bad] ? $bad : "whole"}] [expr {[lsort $cached] eq $finished}] $figures [lsort $left] $swept]
    } finally {
        foreach pid $orphans {
            if {[alive $pid]} {
                catch {exec kill -KILL $pid}
            }
        }
        if {$child ne ""} {
            foreach folder [glob -nocomplain -directory [whetau::builddir run] ????????-??????-$child-*] {
                file delete -force $folder
            }
        }
        if {[llength $saved]} {
            set ::env(WHETAU_CACHE) [lindex $saved 0]
        } else {
            unset ::env(WHETAU_CACHE)
        }
    }
}

test interrupt-term {a child killed by SIGTERM leaves whole entries and no passed deck, and the rerun uses the entries and removes its folder} -body {
    interrupt TERM
} -result [list {CHILDKILLED SIGTERM} 0 1 whole 1 $expected {} 1] -errorOutput {}

test interrupt-int {a child killed by SIGINT leaves whole entries and no passed deck, and the rerun uses the entries and removes its folder} -body {
    interrupt INT
} -result [list {CHILDKILLED SIGINT} 0 1 whole 1 $expected {} 1] -errorOutput {}

file delete -force $scratch
cleanupTests
