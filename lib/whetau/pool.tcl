namespace eval whetau::pool {
    variable runs 0
    variable nonces 0
    variable state          ;# array, one run at a time
}

# OPTIONS AND JOBS

proc whetau::pool::options {arguments} {
    set options [dict create -jobs 2 -launcher {} -label pool -cache 1]
    if {[llength $arguments] % 2} {
        whetau::fail "pool: options must come in pairs, got '$arguments'"
    }
    dict for {name value} $arguments {
        if {![dict exists $options $name]} {
            whetau::fail "pool: unknown option $name (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        whetau::fail "pool: -jobs must be a whole number of at least 1, got '$jobs'"
    }
    if {[dict get $options -cache] ni {0 1}} {
        whetau::fail "pool: -cache must be 0 or 1, got '[dict get $options -cache]'"
    }
    if {[catch {llength [dict get $options -launcher]}]} {
        whetau::fail "pool: -launcher is not a list: [dict get $options -launcher]"
    }
    return $options
}

proc whetau::pool::check_job {job} {
    if {[catch {dict size $job}]} {
        whetau::fail "pool: a job is not a dict: [string range $job 0 200]"
    }
    foreach field {id deck figures may_fail} {
        if {![dict exists $job $field]} {
            whetau::fail "pool: job [expr {[dict exists $job id] ? [dict get $job id] : {without id}}] has no field $field"
        }
    }
    set id [dict get $job id]
    set deck [dict get $job deck]
    if {[string first @NONCE@ $deck] < 0} {
        whetau::fail "pool: job $id: deck has no @NONCE@"
    }
    # ngspice runs in the worker folder, where a relative name would point elsewhere
    foreach reference [whetau::cache::references $deck "" "the deck of job $id"] {
        set name [lindex $reference 0]
        if {[file pathtype $name] ne "absolute"} {
            whetau::fail "pool: job $id: deck names the relative path $name"
        }
    }
    set figures [dict get $job figures]
    if {[catch {llength $figures}] || [llength $figures] == 0} {
        whetau::fail "pool: job $id: figures must be a non-empty list, got '$figures'"
    }
    foreach name [concat $figures [dict get $job may_fail]] {
        if {![regexp {^[^\s=]+$} $name] || $name eq "nonce"} {
            whetau::fail "pool: job $id: '$name' cannot be a figure name"
        }
    }
    if {[llength [lsort -unique $figures]] != [llength $figures]} {
        whetau::fail "pool: job $id: figures name one figure twice: $figures"
    }
}

proc whetau::pool::nonce {} {
    variable nonces
    incr nonces
    return [format %08x%lx%x%x [expr {int(rand() * 0xffffffff)}] [clock microseconds] [pid] $nonces]
}

# PARSING

# Returns {status ok figures {...}} or {status failed message ...} for one
# finished run. A may_fail measure that failed leaves its figure out.
proc whetau::pool::parse {text job nonce exit} {
    set figures [dict get $job figures]
    set may_fail [dict get $job may_fail]
    set causes {}
    if {$exit ne "0"} {
        lappend causes "ngspice $exit"
    }

    # error and warning lines
    set failed_measures {}
    set offending {}
    foreach line [split $text \n] {
        if {![regexp {Error:|Warning:|Warning from} $line]} {
            continue
        }
        if {[regexp {Error:\s*measure\s+(\S+)} $line -> name] && $name in $may_fail
                && ![string match -nocase "*no such vector*" $line]} {
            lappend failed_measures $name
            continue
        }
        lappend offending [string trim $line]
    }
    if {[llength $offending]} {
        set cause "log has '[lindex $offending 0]'"
        if {[llength $offending] > 1} {
            append cause " and [expr {[llength $offending] - 1}] more such lines"
        }
        lappend causes $cause
    }

    # figures and nonce
    set values [dict create]
    set garbled {}
    set nonces {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name eq "nonce"} {
            lappend nonces $value
            continue
        }
        if {$name ni $figures} {
            continue
        }
        set line [string trim $line]
        if {[regexp {\s} $value]} {
            lappend causes "figure $name has text after its value: '$line'"
        } elseif {![whetau::is_number $value]} {
            lappend causes "figure $name is not a number: '$line'"
        } elseif {[dict exists $values $name] && [dict get $values $name] != $value} {
            lappend causes "figure $name printed twice with different values ([dict get $values $name], $value)"
        } else {
            dict set values $name $value
            continue
        }
        lappend garbled $name
    }
    if {[llength $nonces] == 0} {
        lappend causes "nonce missing"
    }
    foreach value [lsort -unique $nonces] {
        if {$value ne $nonce} {
            lappend causes "nonce $value is not the job's own ($nonce)"
        }
    }
    foreach name $figures {
        if {![dict exists $values $name] && $name ni $failed_measures && $name ni $garbled} {
            lappend causes "figure $name missing"
        }
    }

    if {[llength $causes]} {
        return [dict create status failed message "job [dict get $job id]: [join $causes {; }]"]
    }
    set result {}
    foreach name $figures {
        if {[dict exists $values $name]} {
            dict set result $name [dict get $values $name]
        }
    }
    return [dict create status ok figures $result]
}

# RUNNING

proc whetau::pool::run {jobs args} {
    variable runs
    variable state
    set options [whetau::pool::options $args]
    set ids {}
    foreach job $jobs {
        whetau::pool::check_job $job
        set id [dict get $job id]
        if {$id in $ids} {
            whetau::fail "pool: job id $id is used twice"
        }
        lappend ids $id
    }

    array unset state
    set state(options) $options
    set state(total) [llength $jobs]
    set state(done) 0
    set state(cached) 0
    set state(failed) 0
    set state(results) [dict create]
    set state(queue) {}
    set state(fatal) ""
    set state(running) {}

    # cache look-ups
    set position 0
    foreach job $jobs {
        incr position
        set key ""
        if {[dict get $options -cache]} {
            set key [whetau::pool::job_key $job]
            set figures [whetau::pool::cached $job $key]
            if {$figures ne ""} {
                whetau::pool::finish $job [dict create status ok figures $figures cached 1 \
                    log [whetau::cache::entry $key]]
                continue
            }
        }
        lappend state(queue) [list $job $key $position]
    }
    if {[llength $state(queue)] == 0} {
        return $state(results)
    }

    # workers
    incr runs
    set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]
    set base [whetau::builddir run $stamp-[pid]-$runs]
    set workers [expr {min([dict get $options -jobs], [llength $state(queue)])}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $base w$worker]
        file mkdir $folder
        whetau::pool::next $folder
    }
    while {$state(done) < $state(total) && $state(fatal) eq ""} {
        vwait whetau::pool::state(done)
    }
    if {$state(fatal) ne ""} {
        foreach channel $state(running) {
            catch {exec kill {*}[pid $channel]}
            catch {close $channel}
        }
        whetau::fail "pool: $state(fatal)"
    }
    return $state(results)
}

# The key also covers the figure lists, because a failed may_fail measure
# leaves its figure out of the stored entry.
proc whetau::pool::job_key {job} {
    set key [whetau::cache::key [dict get $job deck]]
    return [whetau::cache::hash "$key\nfigures [dict get $job figures]\nmay_fail [dict get $job may_fail]\n"]
}

proc whetau::pool::cached {job key} {
    set figures [whetau::cache::get $key]
    if {$figures eq ""} {
        return ""
    }
    set may_fail [dict get $job may_fail]
    foreach name [dict get $job figures] {
        if {![dict exists $figures $name] && $name ni $may_fail} {
            whetau::cache::remove $key "figure $name missing"
            return ""
        }
    }
    dict for {name value} $figures {
        if {$name ni [dict get $job figures]} {
            whetau::cache::remove $key "figure $name not asked for"
            return ""
        }
    }
    return $figures
}

proc whetau::pool::finish {job result} {
    variable state
    dict set state(results) [dict get $job id] $result
    incr state(done)
    if {[dict get $result status] ne "ok"} {
        incr state(failed)
    } elseif {[dict get $result cached]} {
        incr state(cached)
    }
    puts stderr "[dict get $state(options) -label]: $state(done) done, $state(cached) cached, $state(failed) failed of $state(total)"
}

proc whetau::pool::next {folder} {
    variable state
    while {[llength $state(queue)]} {
        set state(queue) [lassign $state(queue) entry]
        lassign $entry job key position
        set nonce [whetau::pool::nonce]
        set log [file join $folder job.log]
        whetau::write_atomic [file join $folder deck.sp] [string map [list @NONCE@ $nonce] [dict get $job deck]]
        set command [list {*}[dict get $state(options) -launcher] ngspice -b deck.sp 2>@1]

        # Tcl has no per-command directory or environment, so both are set around the open
        set here [pwd]
        set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? [list $::env(OMP_NUM_THREADS)] : {}}]
        set ::env(OMP_NUM_THREADS) 1
        cd $folder
        set status [catch {open |$command r} channel]
        cd $here
        if {[llength $saved]} {
            set ::env(OMP_NUM_THREADS) [lindex $saved 0]
        } else {
            unset ::env(OMP_NUM_THREADS)
        }
        if {$status} {
            whetau::pool::finish $job [dict create status failed \
                message "job [dict get $job id]: cannot start '[join $command]': $channel" log $log]
            continue
        }

        set state(started,$folder) [clock milliseconds]
        set output [open $log w]
        fconfigure $channel -translation binary
        fconfigure $output -translation binary
        lappend state(running) $channel
        chan copy $channel $output -command [list whetau::pool::copied $folder $channel $output $job $key $position $nonce]
        return
    }
}

proc whetau::pool::copied {folder channel output job key position nonce bytes {error ""}} {
    variable state
    if {[catch {whetau::pool::collect $folder $channel $output $job $key $position $nonce $error} message]} {
        set state(fatal) "job [dict get $job id]: $message"
    }
    set state(done) $state(done)
}

proc whetau::pool::collect {folder channel output job key position nonce error} {
    variable state
    close $output
    set state(running) [lsearch -all -inline -not -exact $state(running) $channel]
    fconfigure $channel -blocking 1
    set exit 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit "exited with status [lindex $code 2]"}
            CHILDKILLED {set exit "killed by [lindex $code 2]"}
            default {set exit "failed: $message"}
        }
    }
    if {$error ne ""} {
        set exit "output lost: $error"
    }

    # keep this job's files apart from the next one on the worker
    set log [file join $folder $position.log]
    file rename -force [file join $folder job.log] $log
    file rename -force [file join $folder deck.sp] [file join $folder $position.sp]

    set result [whetau::pool::parse [whetau::read_file $log] $job $nonce $exit]
    dict set result log $log
    dict set result seconds [expr {([clock milliseconds] - $state(started,$folder)) / 1000.0}]
    if {[dict get $result status] eq "ok"} {
        dict set result cached 0
        if {$key ne "" && [dict size [dict get $result figures]]} {
            whetau::cache::put $key [dict get $result figures]
        }
    }
    whetau::pool::finish $job $result
    whetau::pool::next $folder
}

# figures of a finished job, or an error naming the job, for the steps that collect results
proc whetau::pool::figures_of {results job what} {
    set id [dict get $job id]
    if {![dict exists $results $id]} {
        whetau::fail "$what job '$id' has no result"
    }
    set result [dict get $results $id]
    if {[dict get $result status] ne "ok"} {
        whetau::fail "$what job '$id' failed: [dict get $result message]"
    }
    return [dict get $result figures]
}
