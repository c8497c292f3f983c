namespace eval whetau::pool {
    variable runs 0
    variable nonces 0
    variable state          ;# array, one run at a time
    array set state {workers 0 busy 0 first {} last {}}
}

# OPTIONS AND JOBS

proc whetau::pool::options {arguments} {
    set options [whetau::parse_options pool {-jobs 2 -launcher {} -label pool -cache 1 -keep failed} $arguments]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        whetau::fail "pool: -jobs must be a whole number of at least 1, got '$jobs'"
    }
    if {[dict get $options -cache] ni {0 1}} {
        whetau::fail "pool: -cache must be 0 or 1, got '[dict get $options -cache]'"
    }
    if {[dict get $options -keep] ni {failed all}} {
        whetau::fail "pool: -keep must be failed or all, got '[dict get $options -keep]'"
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
    set id [expr {[dict exists $job id] ? [dict get $job id] : {without id}}]

    # waiting jobs
    set after [expr {[dict exists $job after] ? [dict get $job after] : {}}]
    if {[catch {llength $after}]} {
        whetau::fail "pool: job $id: after is not a list: $after"
    }
    if {[llength $after] && ![dict exists $job build]} {
        whetau::fail "pool: job $id has after but no build"
    }
    if {[dict exists $job build]} {
        if {[llength $after] == 0} {
            whetau::fail "pool: job $id has build but no after"
        }
        if {[catch {llength [dict get $job build]} length] || $length == 0} {
            whetau::fail "pool: job $id: build is not a command prefix: [dict get $job build]"
        }
        if {[dict exists $job deck]} {
            whetau::fail "pool: job $id has both a deck and a build"
        }
    }

    # a job with a build has no deck until the jobs it waits for are done
    foreach field {id deck figures may_fail} {
        if {$field eq "deck" && [dict exists $job build]} {
            continue
        }
        if {![dict exists $job $field]} {
            whetau::fail "pool: job $id has no field $field"
        }
    }
    if {[dict exists $job deck]} {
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

    # Error and warning lines, the lines in which ngspice reports an option it did not take, and
    # an aborted transient, which ngspice reports without either word and after which a control
    # loop goes on with the vectors of the run before. None has a fixed prefix.
    set failed_measures {}
    set offending {}
    foreach line [split $text \n] {
        if {![regexp -nocase {error:|warning\s*(:|--|from)|unsupported|not supported|not allowed|timestep too small|simulation\(s\) aborted} $line]} {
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
    variable state
    array unset state
    array set state {workers 0 busy 0 first {} last {}}
    set options [whetau::pool::options $args]
    set positions [dict create]
    set position 0
    foreach job $jobs {
        whetau::pool::check_job $job
        set id [dict get $job id]
        if {[dict exists $positions $id]} {
            whetau::fail "pool: job id $id is used twice"
        }
        dict set positions $id [incr position]
    }

    # a job waits only for jobs listed before it, so no wait can go round in a loop
    dict for {id position} $positions {
        set job [lindex $jobs $position-1]
        if {![dict exists $job after]} {
            continue
        }
        foreach other [dict get $job after] {
            if {![dict exists $positions $other]} {
                whetau::fail "pool: job $id waits for job $other, which is not in the job list"
            }
            if {$other eq $id} {
                whetau::fail "pool: job $id waits for itself"
            }
            if {[dict get $positions $other] > $position} {
                whetau::fail "pool: job $id waits for job $other, which comes later in the job list"
            }
        }
    }

    set state(options) $options
    set state(total) [llength $jobs]
    set state(done) 0
    set state(cached) 0
    set state(failed) 0
    set state(results) [dict create]
    set state(queue) {}
    set state(idle) {}
    set state(waiting) [dict create]
    set state(dependents) [dict create]
    set state(base) ""
    set state(fatal) ""
    set state(running) {}

    # waiting jobs
    set position 0
    foreach job $jobs {
        incr position
        if {![dict exists $job build]} {
            continue
        }
        set id [dict get $job id]
        dict set state(waiting) $id [list $job $position]
        foreach other [lsort -unique [dict get $job after]] {
            dict lappend state(dependents) $other $id
        }
    }

    whetau::pool::sweep [whetau::builddir run]
    try {
        # cache look-ups, which may release waiting jobs
        set position 0
        foreach job $jobs {
            incr position
            if {[dict exists $job build]} {
                continue
            }
            whetau::pool::enter $job [whetau::pool::key_of $job] $position
        }

        whetau::pool::dispatch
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
    } finally {
        whetau::pool::tidy
    }
    return $state(results)
}

# RUN FOLDERS

# Deletes the files of jobs that were cut short, then the folders left empty. A run folder that
# still holds the decks and logs of failed jobs gets their list in failed.txt, which also keeps
# it from the sweep of later runs.
proc whetau::pool::tidy {} {
    variable state
    if {$state(base) eq "" || ![file isdirectory $state(base)]} {
        return
    }
    foreach folder [glob -nocomplain -directory $state(base) -type d *] {
        file delete -- [file join $folder deck.sp] [file join $folder job.log]
        if {![llength [glob -nocomplain -directory $folder *]]} {
            file delete -- $folder
        }
    }
    if {![llength [glob -nocomplain -directory $state(base) *]]} {
        file delete -- $state(base)
        return
    }
    set failed {}
    dict for {id result} $state(results) {
        if {[dict get $result status] ne "ok"} {
            lappend failed "$id: [dict get $result message]"
        }
    }
    if {[llength $failed]} {
        whetau::write_atomic [file join $state(base) failed.txt] "[join $failed \n]\n"
    }
}

# Without /proc no process can be told from an ended one, so every process is then taken to be
# alive and no folder is swept.
proc whetau::pool::alive {pid} {
    if {![file isdirectory /proc/[pid]]} {
        return 1
    }
    return [file isdirectory /proc/$pid]
}

# Tcl cannot catch a signal, so a run that is interrupted or killed leaves its folder behind.
# Later runs remove the folders whose process (the number before the run count in the name) has
# ended, except those kept for failed jobs. Returns the folders removed.
proc whetau::pool::sweep {runs} {
    set removed {}
    foreach folder [lsort [glob -nocomplain -directory $runs -type d *]] {
        if {![regexp {^[0-9]{8}-[0-9]{6}-([0-9]+)-[0-9]+$} [file tail $folder] -> owner]} {
            continue
        }
        if {[whetau::pool::alive $owner] || [file exists [file join $folder failed.txt]]} {
            continue
        }
        if {[catch {file delete -force -- $folder} message] && [file exists $folder]} {
            puts stderr "pool: cannot remove $folder, the folder of an ended run: $message"
            continue
        }
        lappend removed $folder
    }
    return $removed
}

# run folder of the last run, "" when no job was simulated
proc whetau::pool::folder {} {
    variable state
    return $state(base)
}

proc whetau::pool::stats {} {
    variable state
    if {$state(first) eq "" || $state(last) eq ""} {
        return [dict create workers $state(workers) wall 0 busy 0 share 0]
    }
    set wall [expr {($state(last) - $state(first)) / 1000.0}]
    set busy [expr {$state(busy) / 1000.0}]
    set share [expr {$wall > 0 ? $busy / ($state(workers) * $wall) : 0}]
    return [dict create workers $state(workers) wall $wall busy $busy share $share]
}

# The key also covers the figure lists, because a failed may_fail measure
# leaves its figure out of the stored entry.
proc whetau::pool::job_key {job} {
    set key [whetau::cache::key [dict get $job deck]]
    return [whetau::cache::hash "$key\nfigures [dict get $job figures]\nmay_fail [dict get $job may_fail]\n"]
}

proc whetau::pool::key_of {job} {
    variable state
    if {[dict get $state(options) -cache]} {
        return [whetau::pool::job_key $job]
    }
    return ""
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

# Finishes a job from the cache or puts it in the ready queue.
proc whetau::pool::enter {job key position} {
    variable state
    if {$key ne ""} {
        set figures [whetau::pool::cached $job $key]
        if {$figures ne ""} {
            whetau::pool::finish $job [dict create status ok figures $figures cached 1 \
                log [whetau::cache::entry $key]]
            return
        }
    }

    # callers list chains first, so the queue keeps the order of the job list
    set late [expr {[llength $state(queue)] && [lindex $state(queue) end 2] > $position}]
    lappend state(queue) [list $job $key $position]
    if {$late} {
        set state(queue) [lsort -integer -index 2 $state(queue)]
    }
}

proc whetau::pool::finish {job result} {
    variable state
    set id [dict get $job id]
    dict set state(results) $id $result
    incr state(done)
    if {[dict get $result status] ne "ok"} {
        incr state(failed)
    } elseif {[dict get $result cached]} {
        incr state(cached)
    }
    puts stderr "[dict get $state(options) -label]: $state(done) done, $state(cached) cached, $state(failed) failed of $state(total)"
    whetau::pool::release $id
}

# Builds the jobs that waited for this one and are now free, or fails them
# without a run when this one failed.
proc whetau::pool::release {id} {
    variable state
    if {![dict exists $state(dependents) $id]} {
        return
    }
    set failed [expr {[dict get $state(results) $id status] ne "ok"}]
    foreach waiting [dict get $state(dependents) $id] {
        if {![dict exists $state(waiting) $waiting]} {
            continue
        }
        lassign [dict get $state(waiting) $waiting] job position
        if {$failed} {
            dict unset state(waiting) $waiting
            whetau::pool::finish $job [dict create status failed \
                message "job $waiting: not run, because job $id failed" log ""]
            continue
        }
        set done [dict create]
        foreach other [dict get $job after] {
            if {[dict exists $state(results) $other]} {
                dict set done $other [dict get $state(results) $other]
            }
        }
        if {[dict size $done] == [llength [lsort -unique [dict get $job after]]]} {
            dict unset state(waiting) $waiting
            whetau::pool::build $job $position $done
        }
    }
}

proc whetau::pool::build {job position done} {
    set id [dict get $job id]
    if {[catch {{*}[dict get $job build] $done} deck]} {
        whetau::pool::finish $job [dict create status failed message "job $id: build failed: $deck" log ""]
        return
    }
    set job [dict remove $job build after]
    dict set job deck $deck

    # a bad built deck fails only its own job, as the other jobs are already running
    if {[catch {
        whetau::pool::check_job $job
        whetau::pool::key_of $job
    } key]} {
        whetau::pool::finish $job [dict create status failed \
            message "job $id: built deck rejected ([regsub {^pool: } $key {}])" log ""]
        return
    }
    whetau::pool::enter $job $key $position
}

# WORKERS

# Hands ready jobs to idle workers first, then to new ones up to -jobs.
proc whetau::pool::dispatch {} {
    variable state
    variable runs
    while {[llength $state(queue)]} {
        if {[llength $state(idle)]} {
            set state(idle) [lassign $state(idle) folder]
        } elseif {$state(workers) < [dict get $state(options) -jobs]} {
            if {$state(base) eq ""} {
                incr runs
                set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]
                set state(base) [whetau::builddir run $stamp-[pid]-$runs]
            }
            set folder [file join $state(base) w[incr state(workers)]]
            file mkdir $folder
        } else {
            return
        }
        whetau::pool::next $folder
    }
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
        if {$state(first) eq ""} {
            set state(first) $state(started,$folder)
        }
        set output [open $log w]
        fconfigure $channel -translation binary
        fconfigure $output -translation binary
        lappend state(running) $channel
        chan copy $channel $output -command [list whetau::pool::copied $folder $channel $output $job $key $position $nonce]
        return
    }

    # idle until a waiting job is released
    lappend state(idle) $folder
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
    set finished [clock milliseconds]
    if {$error ne ""} {
        set exit "output lost: $error"
    }

    # keep this job's files apart from the next one on the worker
    set log [file join $folder $position.log]
    file rename -force [file join $folder job.log] $log
    file rename -force [file join $folder deck.sp] [file join $folder $position.sp]

    set result [whetau::pool::parse [whetau::read_file $log] $job $nonce $exit]
    dict set result log $log
    set milliseconds [expr {$finished - $state(started,$folder)}]
    dict set result seconds [expr {$milliseconds / 1000.0}]
    incr state(busy) $milliseconds
    set state(last) $finished
    if {[dict get $result status] eq "ok"} {
        dict set result cached 0

        # A passed job's deck and log go at once, before its cache entry is written, so an
        # interrupt leaves only the files of jobs that were still running.
        if {[dict get $state(options) -keep] eq "failed"} {
            file delete -- $log [file rootname $log].sp
            dict set result log ""
        }
        if {$key ne "" && [dict size [dict get $result figures]]} {
            whetau::cache::put $key [dict get $result figures]
        }
    }
    whetau::pool::finish $job $result
    whetau::pool::next $folder
    whetau::pool::dispatch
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
