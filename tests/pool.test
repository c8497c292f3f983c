source [file join [file dirname [info script]] common.tcl]

set cases [file join $::whetau_root tests cases pool]
set scratch_count 0

proc scratch {} {
    global scratch_count
    return [makeDirectory whetau-pool-[incr scratch_count]]
}

set ::env(WHETAU_CACHE) [file join [scratch] cache]

proc deck {name {rbot 1k}} {
    set text [whetau::read_file [file join $::cases $name]]
    return [string map [list rbot=1k rbot=$rbot] $text]
}

proc job {id deck figures {may_fail {}}} {
    return [dict create id $id deck $deck figures $figures may_fail $may_fail]
}

# Runs one job and returns its result.
proc run_one {job args} {
    set results [whetau::pool::run [list $job] -label test {*}$args]
    return [dict get $results [dict get $job id]]
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

proc titled {title text} {
    return "* $title\n$text"
}

# A launcher that appends the title of each deck it starts to a file.
proc recorder {file} {
    return [list sh -c {head -n 1 deck.sp >> "$1"; shift; exec "$@"} sh $file]
}

proc starts {file} {
    if {![file exists $file]} {
        return {}
    }
    lmap line [split [string trim [whetau::read_file $file]] \n] {string range $line 2 end}
}

# The lower resistor of the divider is twice the vmid of the job before, in kilohms.
proc chain_deck {title before done} {
    set vmid [dict get $done $before figures vmid]
    return [titled $title [deck divider.sp [expr {2 * $vmid}]k]]
}

proc chained {id before title} {
    return [dict create id $id after [list $before] build [list chain_deck $title $before] \
        figures {vmid} may_fail {}]
}

proc broken_build {done} {
    error "no deck for these figures"
}

proc plain_build {done} {
    return "* deck without a nonce\n.end\n"
}

# NORMAL RUNS

test pool-divider {a divider job gives its figures} -body {
    set result [run_one [job divider [deck divider.sp] {vmid tmid}] -keep all]
    list [dict get $result status] [dict get $result cached] [dict get $result figures] \
        [file exists [dict get $result log]]
} -result {ok 0 {vmid 9.000000e-01 tmid 5.000000e-10} 1}

test pool-second-run-cached {the second run of a deck is answered from the cache} -body {
    set job [job rc [deck rc.sp] {tcross vend}]
    set first [run_one $job]
    set second [run_one $job]
    list [dict get $first cached] [dict get $second cached] \
        [expr {[dict get $first figures] eq [dict get $second figures]}] [dict get $second figures]
} -result {0 1 1 {tcross 7.981063e-10 vend 1.786530e+00}}

test pool-jobs-3 {five jobs on three workers each get their own figures} -body {
    set lock [file join [scratch] ngspice.lock]
    set jobs {}
    foreach rbot {1k 2k 3k 4k 5k} {
        lappend jobs [job r$rbot [deck divider.sp $rbot] {vmid tmid}]
    }
    # flock lets one ngspice run at a time while three workers wait on it
    set results [whetau::pool::run $jobs -jobs 3 -cache 0 -keep all -launcher [list flock $lock] -label jobs3]
    set answers {}
    set workers {}
    foreach rbot {1k 2k 3k 4k 5k} ohms {1e3 2e3 3e3 4e3 5e3} {
        set result [dict get $results r$rbot]
        lappend answers [dict get $result status] [close_to [dict get $result figures vmid] [expr {1.8 * $ohms / (1e3 + $ohms)}]]
        lappend workers [file tail [file dirname [dict get $result log]]]
    }
    list $answers [lsort -unique $workers] [llength [lsort -unique [lmap r [dict values $results] {dict get $r log}]]]
} -result {{ok 1 ok 1 ok 1 ok 1 ok 1} {w1 w2 w3} 5}

test pool-launcher {the launcher prefix is put before ngspice} -body {
    set launcher [list sh -c {echo launched by prefix; exec "$@"} sh]
    set result [run_one [job divider [deck divider.sp] {vmid}] -cache 0 -keep all -launcher $launcher]
    list [dict get $result status] [string match "launched by prefix\n*" [whetau::read_file [dict get $result log]]]
} -result {ok 1}

test pool-progress {each finished job prints one progress line} -body {
    set good [job good [deck divider.sp 7k] {vmid}]
    whetau::pool::run [list $good] -label warm
    whetau::pool::run [list $good [job bad [deck wrongnonce.sp] {vmid}]] -jobs 1 -label progress
    return
} -match glob -errorOutput "warm: 1 done, 0 cached, 0 failed of 1\nprogress: 1 done, 1 cached, 0 failed of 2\nprogress: 2 done, 1 cached, 1 failed of 2\n"

test pool-concurrent {two processes at once get their own figures and run folders} -body {
    set folder [scratch]
    set processes {}
    foreach name {low high} rbot {1k 3k} {
        set deckfile [file join $folder $name.sp]
        whetau::write_atomic $deckfile [deck divider.sp $rbot]
        set script "source [list [file join $::whetau_root lib whetau whetau.tcl]]\n"
        append script "set job \[dict create id $name deck \[whetau::read_file [list $deckfile]\] figures vmid may_fail {}\]\n"
        append script "puts \"RESULT \[dict get \[whetau::pool::run \[list \$job\] -jobs 1 -keep all\] $name\]\"\n"
        lappend processes [open |[list [info nameofexecutable] << $script 2>@1] r]
    }
    set answers {}
    set runs {}
    foreach channel $processes {
        set output [read $channel]
        close $channel
        regexp -line {^RESULT (.*)$} $output -> result
        lappend answers [dict get $result status] [dict get $result figures]
        lappend runs [file dirname [file dirname [dict get $result log]]]
    }
    list $answers [expr {[lindex $runs 0] ne [lindex $runs 1]}]
} -result {{ok {vmid 9.000000e-01} ok {vmid 1.350000e+00}} 1}

# FAILED JOBS

test pool-wrong-net {a measure on a net that does not exist fails although ngspice exits 0} -body {
    set result [run_one [job wrongnet [deck wrongnet.sp] {vmid}]]
    list [dict get $result status] [dict get $result message]
} -match glob -result {failed {job wrongnet: log has 'Error: measure  tnet *no such vector*'}}

test pool-wrong-net-may-fail {a missing vector fails even in a may_fail measure} -body {
    set result [run_one [job wrongnet [deck wrongnet.sp] {vmid tnet} {tnet}]]
    list [dict get $result status] [dict get $result message]
} -match glob -result {failed {*no such vector*}}

test pool-may-fail {a failed measure named in may_fail lets the job complete} -body {
    set result [run_one [job search [deck search.sp] {vmid tq} {tq}]]
    list [dict get $result status] [dict get $result figures]
} -result {ok {vmid 9.000000e-01}}

test pool-may-fail-cached {the cached search job still leaves out its failed measure} -body {
    set job [job search [deck search.sp] {vmid tq} {tq}]
    run_one $job
    set result [run_one $job]
    list [dict get $result status] [dict get $result cached] [dict get $result figures]
} -result {ok 1 {vmid 9.000000e-01}}

test pool-measure-not-may-fail {the same failed measure not named in may_fail fails the job} -body {
    set result [run_one [job search [deck search.sp] {vmid tq}]]
    list [dict get $result status] [dict get $result message]
} -match glob -result {failed {job search: log has 'Error: measure  tq *out of interval'*figure tq missing}}

test pool-not-a-number {a figure that is not a number fails} -body {
    set result [run_one [job word [deck notnumber.sp] {vmid}]]
    list [dict get $result status] [dict get $result message]
} -result {failed {job word: figure vmid is not a number: 'vmid = high'}}

test pool-missing-figure {a figure that is not printed fails} -body {
    set result [run_one [job divider [deck divider.sp] {vmid vnothere}]]
    list [dict get $result status] [dict get $result message]
} -result {failed {job divider: figure vnothere missing}}

test pool-exit-status {a non-zero exit fails even with every figure printed} -body {
    set result [run_one [job quit [deck exitcode.sp] {vmid}]]
    list [dict get $result status] [dict get $result message]
} -result {failed {job quit: ngspice exited with status 3}}

test pool-nonce-mismatch {a wrong nonce fails and nothing is cached} -body {
    set job [job fixed [deck wrongnonce.sp] {vmid}]
    set first [run_one $job]
    set second [run_one $job]
    list [dict get $first status] [string match "*nonce 0123456789abcdef is not the job's own*" [dict get $first message]] \
        [dict get $second status] [dict exists $second cached] \
        [whetau::cache::get [whetau::pool::job_key $job]]
} -result {failed 1 failed 0 {}}

test pool-start-failure {a launcher that cannot be started fails the job} -body {
    set result [run_one [job divider [deck divider.sp] {vmid}] -cache 0 -launcher /nonexistent/launcher]
    list [dict get $result status] [dict get $result message]
} -match glob -result {failed {job divider: cannot start '/nonexistent/launcher ngspice -b deck.sp 2>@1'*}}

# WAITING JOBS

test pool-chain {each job of a chain is built from the vmid of the job before} -body {
    set order [file join [scratch] order]
    set jobs [list [job a [titled chain-a [deck divider.sp]] {vmid}] [chained b a chain-b] [chained c b chain-c]]
    set results [whetau::pool::run $jobs -jobs 3 -cache 0 -launcher [recorder $order] -label chain]
    set answers {}
    set before ""
    foreach id {a b c} {
        set vmid [dict get $results $id figures vmid]
        if {$before ne ""} {
            lappend answers [close_to $vmid [expr {1.8 * 2 * $before / (1 + 2 * $before)}]]
        }
        set before $vmid
    }
    list [lmap id {a b c} {dict get $results $id status}] [dict get $results a figures vmid] \
        $answers [close_to $before 1.256897] [starts $order]
} -result {{ok ok ok} 9.000000e-01 {1 1} 1 {chain-a chain-b chain-c}}

test pool-released-first {a released job runs before a later ready job on one worker} -body {
    set order [file join [scratch] order]
    set jobs [list [job a [titled first-a [deck divider.sp]] {vmid}] [chained b a first-b] \
        [job c [titled first-c [deck divider.sp]] {vmid}]]
    set results [whetau::pool::run $jobs -jobs 1 -cache 0 -launcher [recorder $order] -label first]
    list [lmap id {a b c} {dict get $results $id status}] [starts $order]
} -result {{ok ok ok} {first-a first-b first-c}}

test pool-failed-dependency {the jobs waiting on a failed job fail without a run} -body {
    set order [file join [scratch] order]
    set jobs [list [job a [titled failed-a [deck wrongnonce.sp]] {vmid}] [chained b a failed-b] \
        [chained c b failed-c] [job x [titled failed-x [deck divider.sp]] {vmid}]]
    set results [whetau::pool::run $jobs -jobs 2 -cache 0 -launcher [recorder $order] -label dependency]
    list [dict get $results a status] [dict get $results b] [dict get $results c] \
        [dict get $results x status] [lsort [starts $order]]
} -result {failed {status failed message {job b: not run, because job a failed} log {}} {status failed message {job c: not run, because job b failed} log {}} ok {failed-a failed-x}}

test pool-build-error {a build that raises an error fails only its own job} -body {
    set jobs [list [job a [titled broken-a [deck divider.sp]] {vmid}] \
        [dict create id b after a build broken_build figures {vmid} may_fail {}] \
        [job x [titled broken-x [deck divider.sp]] {vmid}]]
    set results [whetau::pool::run $jobs -jobs 2 -cache 0 -label broken]
    list [dict get $results a status] [dict get $results b status] [dict get $results b message] \
        [dict get $results x status]
} -result {ok failed {job b: build failed: no deck for these figures} ok}

test pool-built-deck-checked {a built deck without @NONCE@ fails its job and the job after it} -body {
    set jobs [list [job a [titled plain-a [deck divider.sp]] {vmid}] \
        [dict create id b after a build plain_build figures {vmid} may_fail {}] [chained c b plain-c]]
    set results [whetau::pool::run $jobs -cache 0 -label plain]
    list [dict get $results a status] [dict get $results b message] [dict get $results c message]
} -result {ok {job b: built deck rejected (job b: deck has no @NONCE@)} {job c: not run, because job b failed}}

test pool-chain-cached {a second run of a chain is answered from the cache job by job} -body {
    set jobs [list [job a [titled cached-a [deck divider.sp]] {vmid}] [chained b a cached-b] [chained c b cached-c]]
    set first [whetau::pool::run $jobs -jobs 2 -label cold]
    set second [whetau::pool::run $jobs -jobs 2 -label warm]
    list [lmap id {a b c} {dict get $first $id cached}] [lmap id {a b c} {dict get $second $id cached}] \
        [lmap id {a b c} {expr {[dict get $first $id figures] eq [dict get $second $id figures]}}] \
        [dict get [whetau::pool::stats] workers]
} -result {{0 0 0} {1 1 1} {1 1 1} 0} -errorOutput [join {
    {cold: 1 done, 0 cached, 0 failed of 3}
    {cold: 2 done, 0 cached, 0 failed of 3}
    {cold: 3 done, 0 cached, 0 failed of 3}
    {warm: 1 done, 1 cached, 0 failed of 3}
    {warm: 2 done, 2 cached, 0 failed of 3}
    {warm: 3 done, 3 cached, 0 failed of 3}
    {}} \n]

test pool-idle-worker {a worker left idle by a waiting job is started again when the job is released} -body {
    # the deck titled slow keeps the first worker busy until the other has gone idle
    set launcher [list sh -c {case "$(head -n 1 deck.sp)" in *slow*) sleep 1;; esac; exec "$@"} sh]
    set jobs [list [job a [titled "idle-a slow" [deck divider.sp]] {vmid}] \
        [job x [titled idle-x [deck divider.sp]] {vmid}] [chained b a idle-b] [chained c a idle-c]]
    set results [whetau::pool::run $jobs -jobs 2 -cache 0 -keep all -launcher $launcher -label idle]
    list [lmap id {a x b c} {dict get $results $id status}] \
        [lmap id {a x b c} {file tail [file dirname [dict get $results $id log]]}] \
        [dict get [whetau::pool::stats] workers]
} -result {{ok ok ok ok} {w1 w2 w1 w2} 2}

test job-build-without-deck {check_job takes a job with a build and no deck} -body {
    whetau::pool::check_job [chained b a unbuilt]
} -result {}

test job-after-no-build {a job with after but no build fails} -body {
    whetau::pool::run [list [job a [deck divider.sp] {vmid}] \
        [dict create id b deck [deck divider.sp 2k] figures {vmid} may_fail {} after a]]
} -returnCodes error -match glob -result {pool: job b has after but no build}

test job-build-no-after {a job with build but no after fails} -body {
    whetau::pool::run [list [job a [deck divider.sp] {vmid}] \
        [dict create id b build {chain_deck b a} figures {vmid} may_fail {}]]
} -returnCodes error -match glob -result {pool: job b has build but no after}

test job-build-and-deck {a job with both a build and a deck fails} -body {
    whetau::pool::run [list [job a [deck divider.sp] {vmid}] [dict merge [chained b a both] [dict create deck [deck divider.sp]]]]
} -returnCodes error -match glob -result {pool: job b has both a deck and a build}

test job-after-unknown {a job waiting for an unknown job fails} -body {
    whetau::pool::run [list [job a [deck divider.sp] {vmid}] [chained b z unknown]]
} -returnCodes error -match glob -result {pool: job b waits for job z, which is not in the job list}

test job-after-later {a job waiting for a job listed after it fails} -body {
    whetau::pool::run [list [chained b a later] [job a [deck divider.sp] {vmid}]]
} -returnCodes error -match glob -result {pool: job b waits for job a, which comes later in the job list}

test job-after-itself {a job waiting for itself fails} -body {
    whetau::pool::run [list [job a [deck divider.sp] {vmid}] [chained b b itself]]
} -returnCodes error -match glob -result {pool: job b waits for itself}

# STATS

test pool-stats {two jobs on two workers give the busy share of the run} -body {
    set jobs [list [job s1 [deck divider.sp 11k] {vmid}] [job s2 [deck divider.sp 12k] {vmid}]]
    set results [whetau::pool::run $jobs -jobs 2 -cache 0 -label stats]
    set stats [whetau::pool::stats]
    set seconds [expr {[dict get $results s1 seconds] + [dict get $results s2 seconds]}]
    set share [dict get $stats share]
    list [lsort [dict keys $stats]] [dict get $stats workers] [close_to [dict get $stats busy] $seconds] \
        [expr {[dict get $stats wall] > 0}] [expr {$share > 0 && $share <= 1}]
} -result {{busy share wall workers} 2 1 1 1}

test pool-stats-cached {a run answered wholly from the cache starts no worker} -body {
    set job [job s3 [deck divider.sp 13k] {vmid}]
    run_one $job
    run_one $job
    whetau::pool::stats
} -result {workers 0 wall 0 busy 0 share 0}

# PARSING

set parse_job [job p {} {vmid tmid} {tq}]

test parse-spacing {whitespace around the equals sign is optional} -body {
    dict get [whetau::pool::parse "vmid=0.9\n  tmid =5e-10  \nnonce = n1\n" $parse_job n1 0] figures
} -result {vmid 0.9 tmid 5e-10}

test parse-trailing-text {text after a value fails} -body {
    dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1e-10 targ= 2e-10\nnonce = n1\n" $parse_job n1 0] message
} -result {job p: figure tmid has text after its value: 'tmid = 1e-10 targ= 2e-10'}

test parse-twice {a figure printed twice with different values fails, in both orders} -body {
    list [dict get [whetau::pool::parse "vmid = 0.9\nvmid = 0.8\ntmid = 1\nnonce = n1\n" $parse_job n1 0] message] \
        [dict get [whetau::pool::parse "vmid = 0.8\nvmid = 0.9\ntmid = 1\nnonce = n1\n" $parse_job n1 0] message]
} -result {{job p: figure vmid printed twice with different values (0.9, 0.8)} {job p: figure vmid printed twice with different values (0.8, 0.9)}}

test parse-may-fail-tab {a may_fail measure error with a tab is accepted} -body {
    dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1\nError: measure\ttq\twhen(WHEN) : out of interval\nnonce = n1\n" $parse_job n1 0] status
} -result ok

test parse-warning {a warning line fails} -body {
    dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1\nWarning: singular matrix\nnonce = n1\n" $parse_job n1 0] message
} -result {job p: log has 'Warning: singular matrix'}

test parse-option-not-taken {lines in which ngspice reports an option it did not take fail the job} -body {
    lmap line {
        "setAnalysisParm(options) ci_curOpt: unsupported integration method"
        "Warning -- Option maxord > 6 not allowed in ngspice"
        "Warning: option SCALM is not supported"
        "ERROR: wrong format in option reltol!"
    } {dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1\n$line\nnonce = n1\n" $parse_job n1 0] message}
} -result {{job p: log has 'setAnalysisParm(options) ci_curOpt: unsupported integration method'} {job p: log has 'Warning -- Option maxord > 6 not allowed in ngspice'} {job p: log has 'Warning: option SCALM is not supported'} {job p: log has 'ERROR: wrong format in option reltol!'}}

test parse-aborted {a transient that stopped on a too small time step fails the job} -body {
    lmap line {
        "doAnalyses: TRAN:  Timestep too small; time = 1.15e-09, timestep = 1.25e-22: trouble with node \"q\""
        "tran simulation(s) aborted"
    } {dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1\n$line\nnonce = n1\n" $parse_job n1 0] message}
} -result {{job p: log has 'doAnalyses: TRAN:  Timestep too small; time = 1.15e-09, timestep = 1.25e-22: trouble with node "q"'} {job p: log has 'tran simulation(s) aborted'}}

test pool-option-not-taken {a deck whose .option line ngspice ignores fails} -body {
    run_one [job badmethod [deck badmethod.sp] {vmid tmid}] -cache 0
} -match glob -result {status failed message {job badmethod: log has '*unsupported integration method'} log *}

test parse-nonce-missing {a log without the nonce fails} -body {
    dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1\n" $parse_job n1 0] message
} -result {job p: nonce missing}

test parse-nonce-second {a second, wrong nonce fails} -body {
    dict get [whetau::pool::parse "vmid = 0.9\ntmid = 1\nnonce = n1\nnonce = n2\n" $parse_job n1 0] message
} -result {job p: nonce n2 is not the job's own (n1)}

# JOBS AND OPTIONS

test job-no-nonce {a deck without @NONCE@ fails} -body {
    whetau::pool::run [list [job plain "* deck\n.control\necho nonce = 1\n.endc\n.end\n" {vmid}]]
} -returnCodes error -result {pool: job plain: deck has no @NONCE@}

test job-relative-include {a deck that includes a relative path fails} -body {
    whetau::pool::run [list [job relative "* deck\n.include models/x.inc\n.control\necho nonce = @NONCE@\n.endc\n" {vmid}]]
} -returnCodes error -result {pool: job relative: deck names the relative path models/x.inc}

test job-missing-field {a job without may_fail fails and names the field} -body {
    whetau::pool::run [list [dict create id nofield deck [deck divider.sp] figures {vmid}]]
} -returnCodes error -result {pool: job nofield has no field may_fail}

test job-duplicate-id {two jobs with one id fail} -body {
    set job [job same [deck divider.sp] {vmid}]
    whetau::pool::run [list $job $job]
} -returnCodes error -result {pool: job id same is used twice}

test job-no-figures {a job with no figures fails} -body {
    whetau::pool::run [list [job empty [deck divider.sp] {}]]
} -returnCodes error -match glob -result {pool: job empty: figures must be a non-empty list*}

test option-jobs-zero {-jobs 0 fails} -body {
    whetau::pool::run [list [job divider [deck divider.sp] {vmid}]] -jobs 0
} -returnCodes error -match glob -result {*-jobs must be a whole number of at least 1*}

test option-jobs-one {-jobs 1 runs} -body {
    dict get [run_one [job divider [deck divider.sp] {vmid}] -jobs 1 -cache 0] status
} -result ok

test option-cache {-cache 2 fails} -body {
    whetau::pool::run [list [job divider [deck divider.sp] {vmid}]] -cache 2
} -returnCodes error -match glob -result {*-cache must be 0 or 1*}

test option-keep {-keep other than failed or all fails} -body {
    whetau::pool::run [list [job divider [deck divider.sp] {vmid}]] -keep none
} -returnCodes error -result {pool: -keep must be failed or all, got 'none'}

# RUN FOLDERS
test pool-tidy-passed {a run whose jobs all pass leaves no run folder} -body {
    set results [whetau::pool::run [list [job a [deck divider.sp 11k] {vmid}] [job b [deck divider.sp 12k] {vmid}]] \
        -jobs 2 -cache 0 -label tidy]
    list [lmap id {a b} {dict get $results $id status}] [lmap id {a b} {dict get $results $id log}] \
        [file exists [whetau::pool::folder]]
} -result {{ok ok} {{} {}} 0}

test pool-tidy-failed {a failed job keeps its deck and log, listed in failed.txt, and the passing job's are removed} -body {
    set results [whetau::pool::run [list [job good [deck divider.sp 13k] {vmid}] [job bad [deck wrongnonce.sp] {vmid}]] \
        -jobs 1 -cache 0 -label tidy]
    set log [dict get $results bad log]
    list [dict get $results good log] [file exists $log] [file exists [file rootname $log].sp] \
        [llength [glob -directory [whetau::pool::folder] */*]] \
        [string equal [whetau::read_file [file join [whetau::pool::folder] failed.txt]] "bad: [dict get $results bad message]\n"]
} -cleanup {
    file delete -force [whetau::pool::folder]
} -result {{} 1 1 2 1}

# The build of the second job of a chain looks at the run folder, where the first job's deck and
# log must already be gone.
proc looking_build {title before done} {
    set ::seen [lsort [lmap path [glob -nocomplain -directory [whetau::pool::folder] */*] {file tail $path}]]
    return [chain_deck $title $before $done]
}

test pool-passed-removed-at-once {a passed job's deck and log are removed when it finishes, not when the run ends} -body {
    set ::seen unset
    set jobs [list [job first [deck divider.sp 14k] {vmid}] \
        [dict create id second after first build {looking_build second first} figures {vmid} may_fail {}]]
    set results [whetau::pool::run $jobs -jobs 1 -cache 0 -label once]
    list [lmap id {first second} {dict get $results $id status}] $::seen
} -result {{ok ok} {}}

# The cache folder lies under a file, so storing the first result stops the run while the second
# job, held back a second by its launcher, is still running.
test pool-stopped-tidy {a run stopped by an error removes its run folder with the files of the job it cut short} -setup {
    set blocker [file join [scratch] blocker]
    whetau::write_atomic $blocker "\n"
    set saved $::env(WHETAU_CACHE)
    set ::env(WHETAU_CACHE) [file join $blocker cache]
} -body {
    set jobs [list [job fast [deck divider.sp 16k] {vmid}] [job slow [deck divider.sp 17k] {vmid}]]
    set launcher [list sh -c {if grep -q rbot=17k deck.sp; then sleep 1; fi; exec "$@"} sh]
    set code [catch {whetau::pool::run $jobs -jobs 2 -launcher $launcher -label stopped} message]
    list $code [string match "pool: job fast: *" $message] [file exists [whetau::pool::folder]]
} -cleanup {
    set ::env(WHETAU_CACHE) $saved
} -result {1 1 0}

# A process that has ended, from a pipe that was opened and closed.
proc ended_pid {} {
    set channel [open |[list true]]
    set ended [pid $channel]
    close $channel
    return $ended
}

proc run_folder {runs name {files {w1/1.sp w1/1.log}}} {
    foreach file $files {
        whetau::write_atomic [file join $runs $name $file] "\n"
    }
    return [file join $runs $name]
}

test pool-alive {a process that runs is alive and one that ended is not} -body {
    list [whetau::pool::alive [pid]] [whetau::pool::alive [ended_pid]]
} -result {1 0}

test pool-sweep {the sweep removes the folders of ended runs only, and keeps those of live runs and failed jobs} -setup {
    set runs [scratch]
    set ended [ended_pid]
} -body {
    set names [list 20260101-000000-$ended-1 20260101-000000-[pid]-1 20260101-000000-$ended-2 20260101-000000-$ended-x notes]
    foreach name $names files [list {w1/1.sp w1/1.log} {w1/1.sp} {failed.txt w1/2.sp} {w1/1.sp} {w1/1.sp}] {
        run_folder $runs $name $files
    }
    whetau::write_atomic [file join $runs 20260101-000000-$ended-3] "\n"
    set removed [lmap folder [whetau::pool::sweep $runs] {file tail $folder}]
    list [string equal $removed [lrange $names 0 0]] \
        [lmap name [concat $names 20260101-000000-$ended-3] {file exists [file join $runs $name]}]
} -result {1 {0 1 1 1 1 1}}

test pool-sweep-no-runs {a sweep of a runs folder that does not exist removes nothing} -body {
    whetau::pool::sweep [file join [scratch] run]
} -result {}

test pool-sweep-on-run {a run removes the folder of an ended run and keeps that of a live one} -setup {
    set ended [ended_pid]
    set dead [run_folder [whetau::builddir run] 20260101-000000-$ended-1]
    set live [run_folder [whetau::builddir run] 20260101-000000-[pid]-999999]
} -body {
    set result [run_one [job sweep [deck divider.sp 15k] {vmid}] -cache 0 -label sweep]
    list [dict get $result status] [file exists $dead] [file exists $live]
} -cleanup {
    file delete -force $dead $live
} -result {ok 0 1}

test option-unknown {an unknown option fails} -body {
    whetau::pool::run [list [job divider [deck divider.sp] {vmid}]] -workers 2
} -returnCodes error -match glob -result {pool: unknown option -workers*}

# The failed jobs above keep their run folders, which no sweep removes.
foreach folder [glob -nocomplain -directory [whetau::builddir run] -type d ????????-??????-[pid]-*] {
    file delete -force $folder
}
cleanupTests
