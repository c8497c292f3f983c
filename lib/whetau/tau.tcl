namespace eval whetau::tau {
    variable edges {rise fall}
    variable sides {early late}
    variable low 1e-15              ;# fit offsets from balance
    variable high 1e-11
    variable count 9                ;# fit offsets a side
    variable heldout 4              ;# playback offsets a side
    variable placement 1e-6         ;# largest relative error of an offset placed next to its edge time
    variable stimulated {master}    ;# loops whose stimulus is built
}

# OPTIONS

proc whetau::tau::parse {arguments} {
    set options [whetau::parse_options tau [dict create -corner [whetau::corner::default] -cells {} -loops master \
        -jobs 2 -cache "" -out ""] $arguments]
    whetau::corner::get [dict get $options -corner]

    # lists
    foreach name {-cells -loops} {
        if {[catch {llength [dict get $options $name]} count]} {
            whetau::fail "tau: $name is not a Tcl list: [dict get $options $name]"
        }
        if {$count == 0 && ($name eq "-loops" || [dict exists $arguments $name])} {
            whetau::fail "tau: $name is empty"
        }
    }
    set loops [dict get $options -loops]
    if {[llength [lsort -unique $loops]] != [llength $loops]} {
        whetau::fail "tau: a loop is named twice in -loops: $loops"
    }

    # cells and their loops
    # Left out, -cells means every cell whose loops entry has each loop named.
    set cells {}
    if {[dict exists $arguments -cells]} {
        foreach cell [dict get $options -cells] {
            set cell [whetau::cells::full $cell]
            if {$cell in $cells} {
                whetau::fail "tau: cell $cell is named twice in -cells"
            }
            foreach loop $loops {
                whetau::tau::nets $cell $loop
            }
            lappend cells $cell
        }
    } else {
        foreach cell [whetau::cells::names] {
            set entry [whetau::cells::get $cell]
            if {![dict exists $entry loops]} continue
            set have 1
            foreach loop $loops {
                if {![dict exists $entry loops $loop]} {
                    set have 0
                }
            }
            if {$have} {
                lappend cells $cell
            }
        }
        if {![llength $cells]} {
            whetau::fail "tau: no cell of the cell table has the loops $loops"
        }
    }
    dict set options -cells $cells

    # The balance stimulus resolves the master while CLK is high. A slave or latch loop run on it
    # would give a row under its own name with the master's figures, so it is refused.
    foreach loop $loops {
        if {$loop ni $whetau::tau::stimulated} {
            whetau::fail "tau: loop '$loop' has no stimulus yet (built: [join $whetau::tau::stimulated {, }])"
        }
    }

    # numbers, tools and folders
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        whetau::fail "tau: -jobs must be a whole number of at least 1, got '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        whetau::fail "tau: ngspice is not on PATH"
    }
    if {[dict exists $arguments -cache] && [string trim [dict get $arguments -cache]] eq ""} {
        whetau::fail "tau: -cache is empty (leave it out for the default cache folder)"
    }
    if {[dict get $options -cache] ne ""} {
        dict set options -cache [whetau::tau::check_folder -cache [dict get $options -cache] 1]
    }
    dict set options -out [whetau::tau::out $options]
    whetau::tau::check_folder -out [dict get $options -out] 0
    foreach path [whetau::tau::paths $options] {
        if {[file isdirectory $path]} {
            whetau::fail "tau: $path is a folder, so it cannot be written"
        }
    }
    return $options
}

# loop nets from the cell table
proc whetau::tau::nets {cell loop} {
    set cell [whetau::cells::full $cell]
    set entry [whetau::cells::get $cell]
    if {![dict exists $entry loops]} {
        whetau::fail "tau: cell $cell has no loops entry in the cell table"
    }
    if {![dict exists $entry loops $loop]} {
        whetau::fail "tau: cell $cell has no loop '$loop' (its loops: [join [dict keys [dict get $entry loops]] {, }])"
    }
    set nets [dict get $entry loops $loop]
    if {[llength $nets] != 2} {
        whetau::fail "tau: loop $loop of $cell must name two nets, got '$nets'"
    }
    return $nets
}

proc whetau::tau::out {options} {
    if {[dict get $options -out] ne ""} {
        return [file normalize [dict get $options -out]]
    }
    return [whetau::builddir tau [dict get $options -corner]]
}

proc whetau::tau::paths {options} {
    set out [dict get $options -out]
    set corner [dict get $options -corner]
    return [list [file join $out whetau_$corner.summary] [file join $out whetau_$corner.tau.report] \
        [file join $out whetau_$corner.tau.points]]
}

# The cache folder is made at once, so one that cannot hold entries fails before any job. The
# -out folder is made only when the files are written, so the nearest folder that exists must
# be able to take it.
proc whetau::tau::check_folder {name folder make} {
    set folder [file normalize $folder]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        whetau::fail "tau: $name $folder is a file, not a folder"
    }
    if {$make} {
        if {[catch {file mkdir $folder} message]} {
            whetau::fail "tau: $name $folder cannot be made: $message"
        }
        set existing $folder
    } else {
        set existing $folder
        while {![file exists $existing]} {
            set existing [file dirname $existing]
        }
        if {![file isdirectory $existing]} {
            whetau::fail "tau: $name $folder cannot be made, because $existing is a file"
        }
    }
    if {![file writable $existing]} {
        whetau::fail "tau: $name $folder is not writable"
    }
    return $folder
}

proc whetau::tau::command_line {options} {
    set short [lmap cell [dict get $options -cells] {string map {sky130_fd_sc_hd__ ""} $cell}]
    set words [list tclsh bin/whetau tau -corner [dict get $options -corner]]
    foreach {name value} [list -cells $short -loops [dict get $options -loops]] {
        lappend words $name [expr {[llength $value] > 1 ? "\{$value\}" : $value}]
    }
    return [join $words " "]
}

# OFFSETS
# The deck adds the data edge's offset x to the capture edge's time, which is far larger than an
# offset from balance, so a double there keeps only the offset's leading digits. An offset that
# the two sums cannot place within the placement error of its value is refused. Returns x.
proc whetau::tau::place {capture balance offset what} {
    variable placement
    foreach {name value} [list "capture edge time" $capture balance $balance offset $offset] {
        if {![whetau::is_number $value]} {
            whetau::fail "$what: $name '$value' is not a number"
        }
    }
    if {$offset == 0} {
        whetau::fail "$what: offset 0 places the data edge at balance, on neither side"
    }
    set x [expr {$balance + $offset}]
    set placed [expr {($capture + $x) - ($capture + $balance)}]
    if {abs($placed - $offset) > $placement * abs($offset)} {
        whetau::fail [format "%s: offset %.3e s cannot be placed next to the data edge at %.17g s, where a double gives %.3e s" \
            $what $offset [expr {$capture + $balance}] $placed]
    }
    return $x
}

# The capture edge's time as the stimulus fragment computes it: its plain lets up to tclk,
# evaluated here in the same order and double arithmetic.
proc whetau::tau::capture {ready} {
    set values [dict create ready $ready]
    foreach line [split [whetau::deck::fragment tau_stimulus] \n] {
        if {![regexp {^\s*let\s+([A-Za-z_]\w*)\s*=\s*([-+*/ .0-9A-Za-z_]+?)\s*$} $line -> name text]} continue
        set expression [regsub -all {\m([A-Za-z_]\w*)} $text {[dict get $values \1]}]
        if {[catch {expr $expression} value]} {
            whetau::fail "tau: cannot evaluate '[string trim $line]' of decks/tau_stimulus.inc: $value"
        }
        dict set values $name $value
        if {$name eq "tclk"} {
            return $value
        }
    }
    whetau::fail "tau: decks/tau_stimulus.inc computes no tclk"
}

# offsets or playback deck of one stimulus, early offsets before balance and late ones after it
proc whetau::tau::deck {cell corner context loop edge side balance offsets {purpose offsets}} {
    set cell [whetau::cells::full $cell]
    set map [whetau::balance::map $cell $corner $context $loop $edge $side]
    if {![llength $offsets]} {
        whetau::fail "tau $purpose $cell $loop $edge $side: no offsets"
    }
    set capture [whetau::tau::capture [dict get $map READY]]
    set sign [expr {$side eq "early" ? -1.0 : 1.0}]
    set values {}
    set i 0
    foreach d $offsets {
        set what "tau $purpose $cell $loop $edge $side"
        if {![whetau::is_number $d] || $d <= 0} {
            whetau::fail "$what: offset '$d' is not a positive number"
        }
        set x [whetau::tau::place $capture $balance [expr {$sign * $d}] $what]
        lappend values "let xs\[$i\] = [whetau::literal $x]"
        incr i
    }
    set expect [dict get $map [expr {$side eq "early" ? "QNEW" : "QOLD"}]]
    dict set map PURPOSE $purpose
    dict set map BALANCE [whetau::literal $balance]
    dict set map POINTS [llength $offsets]
    dict set map POINT_VALUES [join $values \n]
    dict set map DIRECTION [expr {$expect ? "rise" : "fall"}]
    return [whetau::deck::fill [whetau::deck::template tau_offsets] $map]
}

proc whetau::tau::figures {count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names tcq_$i qpre_$i qend_$i placed_$i
    }
    return $names
}

# clock-to-Q at each offset, where Q held its stored value, ended on the side's own and the data
# edge lay where it was placed
proc whetau::tau::times {figures cell loop edge side offsets corner where} {
    variable placement
    set stimulus [whetau::balance::stimulus $cell $edge $side]
    set vdd [dict get [whetau::corner::get $corner] vdd]
    set rail [expr {$whetau::balance::rail * $vdd}]
    set expect [dict get $stimulus [expr {$side eq "early" ? "QNEW" : "QOLD"}]]
    set sign [expr {$side eq "early" ? -1.0 : 1.0}]
    set times {}
    set i 0
    foreach d $offsets {
        foreach name {tcq qpre qend placed} {
            set $name [whetau::figure $figures ${name}_$i $where]
            if {![whetau::is_number [set $name]]} {
                whetau::fail "$where: figure ${name}_$i is '[set $name]', not a number"
            }
        }
        set at [format "offset %.3e s" $d]
        if {abs($qpre - [dict get $stimulus QSTORE] * $vdd) > $rail} {
            whetau::fail "$where: Q was $qpre V before the capture edge at $at, not the stored [dict get $stimulus QSTORE]"
        }
        if {abs($qend - $expect * $vdd) > $rail} {
            whetau::fail "$where: Q ended at $qend V at $at, not at $expect, the value of the $side side"
        }
        if {abs($placed - $sign * $d) > $placement * $d} {
            whetau::fail "$where: the data edge at $at lay [format %.6e $placed] s from balance"
        }
        if {$tcq <= 0} {
            whetau::fail "$where: clock-to-Q at $at is not positive: $tcq"
        }
        lappend times $tcq
        incr i
    }
    return $times
}

# JOBS
proc whetau::tau::jobs {cell corner context loop} {
    variable edges
    variable sides
    variable low
    variable high
    variable count
    variable heldout
    set cell [whetau::cells::full $cell]
    whetau::balance::loop_nets $cell $loop [dict get $context netlist]
    set offsets [whetau::resolution::offsets $low $high $count]
    set balances {}
    set later {}
    foreach edge $edges {
        foreach side $sides {
            set job [whetau::balance::job $cell $corner $context $loop $edge $side]
            set balance [dict get $job id]
            set measured [list tau offsets $cell $loop $edge $side]
            lappend balances $job
            lappend later [dict create id $measured figures [whetau::tau::figures $count] may_fail {} after [list $balance] \
                build [list whetau::tau::offsets_build $cell $corner $context $loop $edge $side $balance $offsets]]
            lappend later [dict create id [list tau playback $cell $loop $edge $side] figures [whetau::tau::figures $heldout] \
                may_fail {} after [list $balance $measured] \
                build [list whetau::tau::playback_build $cell $corner $context $loop $edge $side $balance $measured $offsets]]
        }
    }
    return [concat $balances $later]
}

proc whetau::tau::offsets_build {cell corner context loop edge side balance offsets done} {
    set figures [dict get $done $balance figures]
    set found [whetau::balance::result $figures "tau balance $cell $loop $edge $side"]
    return [whetau::tau::deck $cell $corner $context $loop $edge $side [dict get $found balance] $offsets]
}

# A fit that fails here fails the playback job, and the collection names the fit as the reason.
proc whetau::tau::playback_build {cell corner context loop edge side balance measured offsets done} {
    variable heldout
    set found [whetau::balance::result [dict get $done $balance figures] "tau balance $cell $loop $edge $side"]
    set times [whetau::tau::times [dict get $done $measured figures] $cell $loop $edge $side $offsets $corner \
        "tau offsets $cell $loop $edge $side"]
    set side_data [whetau::tau::fitted $found $offsets $times]
    if {[dict get $side_data error] ne ""} {
        whetau::fail [dict get $side_data error]
    }
    set points [dict get $side_data heldout]
    if {[llength $points] != $heldout} {
        whetau::fail "[llength $points] playback offsets, where the job expects $heldout"
    }
    return [whetau::tau::deck $cell $corner $context $loop $edge $side [dict get $found balance] $points playback]
}

# JUDGING A SIDE
# A fit that fails or a gate that is missed makes the side a miss with its reason. The playback
# gate is an accuracy gate and a failed fit a check that could not run, so either fails the
# command (hard); a side that misses only the agreement of tau_fit with tau_efold is left out
# and named, and its row stands in signoff/pending.
proc whetau::tau::fitted {balance offsets times} {
    set side [dict create balance [dict get $balance balance] tau_efold [dict get $balance tau_efold] \
        offsets $offsets times $times error "" hard 0]
    if {[catch {whetau::resolution::fit $offsets $times} fit]} {
        dict set side error "fit failed: [regsub {^resolution: } $fit {}]"
        dict set side hard 1
        return $side
    }
    dict set side fit $fit
    if {[catch {whetau::resolution::heldout $fit $offsets} heldout]} {
        dict set side error "no playback offsets: [regsub {^resolution: } $heldout {}]"
        dict set side hard 1
        return $side
    }
    dict set side heldout $heldout
    return $side
}

proc whetau::tau::judge {side played} {
    if {[dict get $side error] ne ""} {
        return $side
    }
    set fit [dict get $side fit]
    set agree [whetau::resolution::agree [dict get $fit tau] [dict get $side tau_efold]]
    set playback [whetau::resolution::playback $fit [dict get $side heldout] $played]
    dict set side played $played
    dict set side agree $agree
    dict set side playback $playback
    set errors {}
    if {![dict get $agree pass]} {
        lappend errors [format "tau_fit %.2f ps is %.3f times tau_efold %.2f ps, outside 10%%" \
            [expr {[dict get $fit tau] * 1e12}] [dict get $agree ratio] [expr {[dict get $side tau_efold] * 1e12}]]
    }
    if {![dict get $playback pass]} {
        lappend errors [format "playback error %+.2f ps (%.2f%%) at offset %.3e s, past 5%% or 2 ps" \
            [expr {[dict get $playback worst] * 1e12}] [expr {[dict get $playback fraction] * 100}] [dict get $playback at]]
        dict set side hard 1
    }
    dict set side error [join $errors "; "]
    return $side
}

# a data edge's row from its two sides, or why it is left out
proc whetau::tau::row {early late} {
    set errors {}
    set hard 0
    foreach name {early late} {
        set side [set $name]
        if {[dict get $side error] ne ""} {
            lappend errors "$name side: [dict get $side error]"
            if {[dict get $side hard]} {
                set hard 1
            }
        }
    }
    if {[llength $errors]} {
        return [dict create pass 0 hard $hard error [join $errors "; "]]
    }
    set efold [expr {max([dict get $early tau_efold], [dict get $late tau_efold])}]
    set fitted [expr {max([dict get $early fit tau], [dict get $late fit tau])}]
    set t_n [expr {max([dict get $early fit t_n], [dict get $late fit t_n])}]
    set window [expr {[dict get $early fit T0] + [dict get $late fit T0]}]
    return [dict create pass 1 tau_efold $efold tau_fit $fitted t_n $t_n T0 $window]
}

# SUMMARY

proc whetau::tau::side_text {side} {
    set fit [dict get $side fit]
    lassign [dict get $fit range] low high
    return [format "balance %.17g tau_efold %.6e tau %.6e t_n %.6e T0 %.6e range {%.6e %.6e} playback %.6e" \
        [dict get $side balance] [dict get $side tau_efold] [dict get $fit tau] [dict get $fit t_n] [dict get $fit T0] \
        $low $high [dict get $side playback fraction]]
}

# rows: {cell loop edge early late} in order; the rows that miss are left out
proc whetau::tau::summary {command conditions rows} {
    set lines [list "# Generated by: $command (lib/whetau/tau.tcl); do not edit." "conditions [list $conditions]"]
    foreach item $rows {
        lassign $item cell loop edge early late
        set row [whetau::tau::row $early $late]
        if {![dict get $row pass]} continue
        set values [format "tau_efold %.6e tau_fit %.6e t_n %.6e T0 %.6e" \
            [dict get $row tau_efold] [dict get $row tau_fit] [dict get $row t_n] [dict get $row T0]]
        append values " early {[whetau::tau::side_text $early]} late {[whetau::tau::side_text $late]}"
        lappend lines "tau $cell $loop $edge {$values}"
    }
    return "[join $lines \n]\n"
}

# POINTS
# Every side with figures gives its points, the sides left out too, so that make plots can show
# why a side missed. A double's own string is the shortest that reads back to the same value.
proc whetau::tau::points {command rows} {
    set lines [list "# Generated by: $command (lib/whetau/tau.tcl); do not edit." "# cell loop edge side kind offset_s time_s"]
    foreach item $rows {
        lassign $item cell loop edge early late
        foreach name {early late} {
            set side [set $name]
            foreach kind {fit playback} offsets {offsets heldout} times {times played} {
                if {![dict exists $side $offsets] || ![dict exists $side $times]} continue
                foreach d [dict get $side $offsets] t [dict get $side $times] {
                    lappend lines [list $cell $loop $edge $name $kind [expr {double($d)}] [expr {double($t)}]]
                }
            }
        }
    }
    return "[join $lines \n]\n"
}

# the rows that miss, as "CELL LOOP EDGE: reason", all of them or only the hard ones
proc whetau::tau::misses {rows {which all}} {
    set out {}
    foreach item $rows {
        lassign $item cell loop edge early late
        set row [whetau::tau::row $early $late]
        if {![dict get $row pass] && ($which eq "all" || [dict get $row hard])} {
            lappend out "$cell $loop $edge: [dict get $row error]"
        }
    }
    return $out
}

# corner, simulator options, netlist source, ngspice version and a digest of the model closure
proc whetau::tau::conditions {corner context} {
    set material ""
    foreach path [whetau::cache::closure [dict get $context models]] {
        append material "file [list $path] [whetau::cache::digest $path]\n"
    }
    set version [whetau::cache::ngspice_version]
    if {![regexp {ngspice-(\S+)} $version -> number]} {
        whetau::fail "tau: ngspice version line '$version' names no version"
    }
    return [list corner $corner options [dict get $context options] netlist extracted ngspice $number \
        models [whetau::cache::hash $material]]
}

# RUN

proc whetau::tau::run {arguments} {
    variable edges
    set options [whetau::tau::parse $arguments]
    set corner [dict get $options -corner]
    set whetau::cache::folder [dict get $options -cache]
    set kitlib [whetau::corner::kit_liberty $corner]
    set header [whetau::header::load $kitlib]
    set models [whetau::deck::models $corner]
    set merged [whetau::deck::merge_options {}]
    set started [clock milliseconds]

    # NETLISTS AND JOBS
    set all {}
    set context {}
    set balance_ids {}
    foreach cell [dict get $options -cells] {
        set context [whetau::characterise::context $cell $corner $header $kitlib $models $merged extracted]
        foreach loop [dict get $options -loops] {
            foreach job [whetau::tau::jobs $cell $corner $context $loop] {
                lappend all $job
                if {[lindex [dict get $job id] 1] eq "offsets"} {
                    dict set balance_ids [lrange [dict get $job id] 2 end] [lindex [dict get $job after] 0]
                }
            }
        }
    }
    set loops [expr {[llength [dict get $options -cells]] * [llength [dict get $options -loops]]}]
    puts stderr "tau $corner: [llength $all] jobs for $loops loops on [dict get $options -jobs] workers"
    set results [whetau::pool::run $all -jobs [dict get $options -jobs] -label "tau $corner"]

    # SIDES
    set found {}
    set failed {}
    dict for {stimulus balance_id} $balance_ids {
        set collected [whetau::tau::collect $stimulus $balance_id $results $corner]
        if {[dict exists $collected failed]} {
            lappend failed {*}[dict get $collected failed]
        } else {
            dict set found $stimulus $collected
        }
    }
    if {[llength $failed]} {
        whetau::fail "tau $corner: [llength $failed] of [llength $all] jobs failed, nothing written\n[join $failed \n][whetau::characterise::kept]"
    }
    set rows {}
    foreach cell [dict get $options -cells] {
        foreach loop [dict get $options -loops] {
            foreach edge $edges {
                lappend rows [list $cell $loop $edge [dict get $found [list $cell $loop $edge early]] \
                    [dict get $found [list $cell $loop $edge late]]]
            }
        }
    }
    set cached [whetau::tau::cached $results]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [dict create options $options rows $rows conditions [whetau::tau::conditions $corner $context] \
        jobs [llength $all] cached $cached seconds $seconds pool [whetau::pool::stats]]
}

# jobs read from the cache; a playback job whose build failed on its fit never reached the cache
# and carries no cached flag
proc whetau::tau::cached {results} {
    set count 0
    dict for {id result} $results {
        if {[dict exists $result cached]} {
            incr count [dict get $result cached]
        }
    }
    return $count
}

# One stimulus's side, judged, with its effort, or {failed {LINE ...}} for jobs that failed for
# any reason other than a fit that failed, which the side carries as its miss.
proc whetau::tau::collect {stimulus balance_id results corner} {
    variable count
    variable heldout
    variable low
    variable high
    lassign $stimulus cell loop edge side
    set ids [dict create balance $balance_id offsets [list tau offsets {*}$stimulus] playback [list tau playback {*}$stimulus]]
    dict for {kind id} $ids {
        if {![dict exists $results $id]} {
            whetau::fail "tau $cell $loop $edge $side: job '$id' has no result"
        }
    }

    # balance and offsets
    set failed {}
    foreach kind {balance offsets} {
        set line [whetau::tau::failure [dict get $ids $kind] [dict get $results [dict get $ids $kind]]]
        if {$line ne ""} {
            lappend failed $line
        }
    }
    if {[llength $failed]} {
        return [dict create failed $failed]
    }
    set balance [whetau::balance::result [dict get $results $balance_id figures] "tau balance $cell $loop $edge $side"]
    set offsets [whetau::resolution::offsets $low $high $count]
    set times [whetau::tau::times [dict get $results [dict get $ids offsets] figures] $cell $loop $edge $side $offsets $corner \
        "tau offsets $cell $loop $edge $side"]
    set fitted [whetau::tau::fitted $balance $offsets $times]

    # effort
    set transients [expr {[dict get $balance steps] + $count}]
    set kinds {balance offsets}
    set playback [dict get $results [dict get $ids playback]]
    if {[dict get $playback status] eq "ok"} {
        incr transients $heldout
        lappend kinds playback
    }
    set seconds 0.0
    set cached 0
    foreach kind $kinds {
        set result [dict get $results [dict get $ids $kind]]
        if {[dict get $result cached]} {
            incr cached
        } else {
            set seconds [expr {$seconds + [dict get $result seconds]}]
        }
    }
    dict set fitted effort [dict create transients $transients seconds $seconds cached $cached]
    if {[dict get $fitted error] ne ""} {
        return $fitted
    }

    # playback
    set line [whetau::tau::failure [dict get $ids playback] $playback]
    if {$line ne ""} {
        return [dict create failed [list $line]]
    }
    set played [whetau::tau::times [dict get $playback figures] $cell $loop $edge $side [dict get $fitted heldout] $corner \
        "tau playback $cell $loop $edge $side"]
    return [whetau::tau::judge $fitted $played]
}

# a failed job's line with its log, "" for a job that passed
proc whetau::tau::failure {id result} {
    if {[dict get $result status] eq "ok"} {
        return ""
    }
    set line "$id: [dict get $result message]"
    if {[dict get $result log] ne ""} {
        append line " (log [dict get $result log])"
    }
    return $line
}

# WRITING
# Every file is written before a hard miss fails the command, so the rows that passed and the
# figures of those that missed can be read.
proc whetau::tau::write {run} {
    set options [dict get $run options]
    lassign [whetau::tau::paths $options] summary report points
    set command [whetau::tau::command_line $options]
    set rows [dict get $run rows]
    whetau::write_atomic $summary [whetau::tau::summary $command [dict get $run conditions] $rows]
    whetau::write_atomic $report [whetau::tau::report $run $command]
    whetau::write_atomic $points [whetau::tau::points $command $rows]
    set misses [whetau::tau::misses $rows]
    set hard [whetau::tau::misses $rows hard]
    set written [expr {[llength $rows] - [llength $misses]}]
    if {[llength $hard]} {
        whetau::fail "tau [dict get $options -corner]: [llength $misses] of [llength $rows] rows miss a gate and are left out of $summary (report $report)\n[join $misses \n]"
    }
    set text "wrote $summary ($written rows) and $report ([dict get $run jobs] jobs, [dict get $run cached] cached, [format %.1f [dict get $run seconds]] s)"
    foreach miss $misses {
        append text "\nleft out, tau_fit against tau_efold (signoff/pending): $miss"
    }
    return $text
}

proc whetau::tau::command {arguments} {
    return [whetau::tau::write [whetau::tau::run $arguments]]
}

# REPORT

proc whetau::tau::ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc whetau::tau::side_lines {name side} {
    set effort [dict get $side effort]
    set lines [list [format "%s: balance %.17g s, tau_efold %s ps, transients %d (%d jobs cached), ngspice seconds %.1f" \
        $name [dict get $side balance] [whetau::tau::ps [dict get $side tau_efold]] [dict get $effort transients] \
        [dict get $effort cached] [dict get $effort seconds]]]
    if {[dict exists $side fit]} {
        set fit [dict get $side fit]
        lassign [dict get $fit range] low high
        lappend lines [format "%s fit: t_n %s ps, tau %s ps, T0 %.4g s, rms residual %s ps, claimed for offsets %.3e to %.3e s" \
            $name [whetau::tau::ps [dict get $fit t_n]] [whetau::tau::ps [dict get $fit tau]] [dict get $fit T0] \
            [whetau::tau::ps [dict get $fit residual]] $low $high]
    }
    if {[dict exists $side playback]} {
        set playback [dict get $side playback]
        lappend lines [format "%s gates: tau_fit / tau_efold %.3f, playback worst %+.2f ps (%.2f%%) at %.3e s over %s" \
            $name [dict get $side agree ratio] [expr {[dict get $playback worst] * 1e12}] \
            [expr {[dict get $playback fraction] * 100}] [dict get $playback at] \
            [join [lmap d [dict get $side heldout] {format %.3e $d}] {, }]]
    }
    if {[dict get $side error] ne ""} {
        lappend lines "$name miss: [dict get $side error]"
    }
    return $lines
}

proc whetau::tau::report {run command} {
    set lines [list "command: $command" "commit: [whetau::characterise::commit]" "jobs: [dict get $run jobs]" \
        "cached: [dict get $run cached]" "wall seconds: [format %.1f [dict get $run seconds]]"]
    set pool [dict get $run pool]
    lappend lines [format "pool: %d workers, %.1f s from first start to last finish, busy share %.0f%%" \
        [dict get $pool workers] [dict get $pool wall] [expr {100.0 * [dict get $pool share]}]]
    set totals {}
    foreach item [dict get $run rows] {
        lassign $item cell loop edge early late
        foreach name {early late} {
            set side [set $name]
            lappend lines {*}[whetau::tau::side_lines "$cell $loop $edge $name" $side]
            set effort [dict get $side effort]
            set key [list $cell $loop]
            if {![dict exists $totals $key]} {
                dict set totals $key {0 0.0 0}
            }
            lassign [dict get $totals $key] transients seconds cached
            dict set totals $key [list [expr {$transients + [dict get $effort transients]}] \
                [expr {$seconds + [dict get $effort seconds]}] [expr {$cached + [dict get $effort cached]}]]
        }
        set row [whetau::tau::row $early $late]
        if {[dict get $row pass]} {
            lappend lines [format "%s %s %s row: tau_efold %s ps, tau_fit %s ps, t_n %s ps (the later side's), T_W %.4g s" \
                $cell $loop $edge [whetau::tau::ps [dict get $row tau_efold]] [whetau::tau::ps [dict get $row tau_fit]] \
                [whetau::tau::ps [dict get $row t_n]] [dict get $row T0]]
        } else {
            lappend lines "$cell $loop $edge row left out: [dict get $row error]"
        }
    }
    dict for {key figures} $totals {
        lassign $figures transients seconds cached
        lappend lines [format "loop %s: transients %d, core-seconds %.1f, jobs cached %d" [join $key { }] $transients $seconds $cached]
    }
    set misses [whetau::tau::misses [dict get $run rows]]
    if {[llength $misses]} {
        foreach miss $misses {
            lappend lines "miss, left out of the summary: $miss"
        }
    } else {
        lappend lines "misses: none"
    }
    return "[join $lines \n]\n"
}
