namespace eval whetau::paths {
    variable tmax 2e-12
    variable tolerance 5e-13     ;# s, width of the final bracket
    variable bound 10.0          ;# %, OpenSTA against SPICE per path and edge
    variable pushout 1.1
    variable rail 0.1
    variable may_fail {m_tq m_tin m_tck}
    variable margin_share 0.1    ;# the predicted bracket's half width, a share of OpenSTA's figure

    # PATHS OF EACH DESIGN
    # A path is named by the net its launch cell drives and the net its capture cell drives. A
    # launch data pin other than D is named, and the pins of either cell that carry neither clock
    # nor data sit at the cell table's first side state of its data pin.
    variable designs {
        sample {
            sync  {launch meta capture synced checks {setup hold}}
            gated {launch count[3] capture count_top checks setup}
        }
        flops {
            sync  {launch meta capture synced checks {setup hold}}
            latch {launch enabled[0] capture latched[0] checks setup}
            gated {launch count[3] capture count_top checks setup}
            scan  {launch scan_q[0] launch_pin SCD capture scan_q[1] checks {setup hold}}
            reset {launch enabled[1] capture cleared[1] checks {setup hold}}
        }
    }
}

proc whetau::paths::of {design} {
    variable designs
    if {![dict exists $designs $design]} {
        whetau::fail "timed paths: no paths are listed for design '$design' (listed: [join [dict keys $designs] {, }])"
    }
    return [dict get $designs $design]
}

# OPENSTA
proc whetau::paths::sta_script {liberty kit_liberty netlist top paths out} {
    set lines {}
    foreach {name value} [list liberty [file normalize $liberty] kit_liberty $kit_liberty netlist [file normalize $netlist] \
            top $top period $whetau::sta::period io_delay $whetau::sta::io_delay input_slew $whetau::sta::input_slew \
            output_load $whetau::sta::output_load] {
        lappend lines [list set $name $value]
    }
    set list {}
    dict for {name path} $paths {
        lappend list $name [dict get $path launch] [dict get $path capture] [dict get $path checks]
    }
    lappend lines [list set paths $list]
    lappend lines [list source [file join [whetau::root] sta paths.tcl]]
    set script [file join $out paths_sta.tcl]
    whetau::write_atomic $script [join $lines \n]\n
    return $script
}

# Loads of a report_net section: {pin cell cap} per load pin, the larger of a min-max pair.
proc whetau::paths::net_loads {lines where} {
    set loads {}
    set inside 0
    set total ""
    foreach line $lines {
        if {[regexp {^\s*Total capacitance: ([0-9.]+)(?:-([0-9.]+))?$} $line -> low high]} {
            set total [expr {$high eq "" ? $low : $high}]
        } elseif {[string trim $line] eq "Load pins"} {
            set inside 1
        } elseif {$inside && [regexp {^\s*(\S+) input \((\S+)\) ([0-9.]+)(?:-([0-9.]+))?$} $line -> pin cell low high]} {
            lappend loads [list $pin $cell [expr {$high eq "" ? $low : $high}]]
        } elseif {$inside && [regexp {^\s*(\S+) output port pin ([0-9.]+)$} $line -> port cap]} {
            lappend loads [list $port port $cap]
        } elseif {$inside && [string trim $line] ne ""} {
            whetau::fail "$where: load line does not parse: $line"
        }
    }
    if {$total eq "" || ![llength $loads]} {
        whetau::fail "$where: no total capacitance or no load pins in the net report"
    }
    return [dict create total $total loads $loads]
}

# One report_checks section. Every line must be one OpenSTA prints in such a report. Returns the
# slack, the arrival, the library constraint and, for a latch, the borrowing lines, all in ns.
proc whetau::paths::check_section {lines where check edge data_pin} {
    set figures [dict create]
    set mark [expr {$edge eq "rise" ? "^" : "v"}]
    set reached 0
    set borrowing 0
    foreach line $lines {
        if {$line eq "No paths found."} {
            whetau::fail "$where: OpenSTA found no path"
        }
        if {[string trim $line] eq "" || [regexp {^-+$} $line] || [regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]
                || [regexp {^(Startpoint|Endpoint): \S+ \(.+\)$} $line] || [regexp {^Path (Group|Type): \S+$} $line]} {
            continue
        }
        if {$line eq "Time Borrowing Information"} {
            set borrowing 1
            continue
        }
        if {$borrowing} {
            if {[regexp {^(max|actual) time borrow\s+(-?[0-9.]+)$} $line -> which value]} {
                if {![whetau::is_number $value]} {
                    whetau::fail "$where: '$value' is not a number: $line"
                }
                dict set figures ${which}_borrow $value
                continue
            }
            if {[regexp {^(\S+ nominal pulse width|library setup time|clock latency difference)\s+-?[0-9.]+$} $line]} {
                continue
            }
            whetau::fail "$where: borrowing line does not parse: $line"
        }
        if {![regexp {^\s*((?:-?[0-9.]+\s+)+)(\S.*)$} $line -> numbers description]} {
            whetau::fail "$where: line does not parse: $line"
        }
        foreach number $numbers {
            if {![whetau::is_number $number]} {
                whetau::fail "$where: '$number' is not a number: $line"
            }
        }
        set value [lindex $numbers end]
        if {$description eq "data arrival time"} {
            if {![dict exists $figures arrival]} {
                dict set figures arrival $value
            }
        } elseif {[regexp {^slack \((MET|VIOLATED)\)$} $description]} {
            if {[dict exists $figures slack]} {
                whetau::fail "$where: two slack lines"
            }
            dict set figures slack $value
        } elseif {[regexp {^library (setup|hold) time$} $description -> which]} {
            if {$which ne $check} {
                whetau::fail "$where: the path is constrained by a library $which time"
            }
            dict set figures library [lindex $numbers 0]
        } elseif {[regexp {^(\^|v) (\S+) \((\S+)\)$} $description -> found pin]} {
            if {$found eq $mark && $pin eq $data_pin} {
                set reached 1
            }
        } elseif {![regexp {^(clock \S+ \((rise|fall) edge\)|clock source latency|clock network delay \((ideal|propagated)\)|clock reconvergence pessimism|data required time|time borrowed from endpoint|(\^|v) \S+ \(in\))$} $description]} {
            whetau::fail "$where: row '$description' is not one the check reads"
        }
    }
    foreach name {arrival slack library} {
        if {![dict exists $figures $name] && !($name eq "library" && $borrowing)} {
            whetau::fail "$where: the report has no [dict get {arrival {data arrival time} slack slack library {library time}} $name]"
        }
    }
    if {!$reached} {
        whetau::fail "$where: the report does not reach $data_pin on a $edge edge"
    }
    return $figures
}

# The log cut at its @@ markers into paths, clocks, nets, checks and units. A line outside a
# section or an unknown marker fails, as whetau::log_lines does for the rest.
proc whetau::paths::parse_log {path} {
    set log [dict create paths {} clocks {} nets {} checks {} units {}]
    set current ""
    foreach {number line} [whetau::log_lines $path] {
        if {[regexp {^@@ (.*)$} $line -> marker]} {
            if {[regexp {^path (\S+) (\S+) \S+/(\S+) (\S+) \S+/(\S+) (\S+)$} $marker -> name launch launch_cell capture capture_cell pin]} {
                dict set log paths $name [dict create launch $launch launch_cell $launch_cell capture $capture capture_cell $capture_cell pin $pin]
                set current ""
            } elseif {[regexp {^clock (\S+) (launch|capture) (\S+) (\S+) (\S+) (\S+) (\S+)$} $marker -> name role pin net driver cell driver_pin]} {
                set current [list clocks $name $role]
                dict set log clocks $name $role [dict create pin $pin net $net driver $driver cell [lindex [split $cell /] end] driver_pin $driver_pin lines {}]
            } elseif {[regexp {^net (\S+) (path|out)$} $marker -> name role]} {
                set current [list nets $name $role]
                dict set log nets $name $role {}
            } elseif {[regexp {^check (\S+) (setup|hold) (rise|fall)$} $marker -> name check edge]} {
                set current [list checks $name $check $edge]
                if {[dict exists $log checks $name $check $edge]} {
                    whetau::fail "OpenSTA log $path line $number repeats the check $name $check $edge"
                }
                dict set log checks $name $check $edge {}
            } elseif {$marker eq "units"} {
                set current [list units]
            } else {
                whetau::fail "OpenSTA log $path line $number: unknown marker '$marker'"
            }
            continue
        }
        if {$current eq ""} {
            if {[string trim $line] ne ""} {
                whetau::fail "OpenSTA log $path line $number is outside any section: $line"
            }
            continue
        }
        lassign $current part name role edge
        if {$part eq "units"} {
            dict lappend log units $line
        } elseif {$part eq "clocks"} {
            set entry [dict get $log clocks $name $role]
            dict lappend entry lines $line
            dict set log clocks $name $role $entry
        } elseif {$part eq "nets"} {
            dict set log nets $name $role [concat [dict get $log nets $name $role] [list $line]]
        } else {
            dict set log checks $name $role $edge [concat [dict get $log checks $name $role $edge] [list $line]]
        }
    }
    return $log
}

# UNITS
# OpenSTA reports in the units of the first Liberty read. The figures here are taken in ns and
# pF, so any other unit fails.
proc whetau::paths::check_units {lines where} {
    set units {}
    foreach line $lines {
        if {[regexp {^\s*(time|capacitance)\s+(\S+)$} $line -> quantity unit]} {
            dict set units $quantity $unit
        }
    }
    foreach {quantity unit} {time 1ns capacitance 1pF} {
        if {![dict exists $units $quantity] || [dict get $units $quantity] ne $unit} {
            whetau::fail "$where: OpenSTA reports $quantity in [expr {[dict exists $units $quantity] ? [dict get $units $quantity] : {no unit}}], not $unit"
        }
    }
}

# FIGURES OF OPENSTA
# The least period for a setup check (the clock period less the slack, or for a latch less
# twice the borrowing left, as the latch closes half a period after the launch edge), and the
# slack for a hold check, which is the skew the capture clock may lag by. In ns.
proc whetau::paths::sta_figure {figures kind check period where} {
    if {$check eq "hold"} {
        return [dict get $figures slack]
    }
    if {$kind eq "latch"} {
        foreach name {max_borrow actual_borrow} {
            if {![dict exists $figures $name]} {
                whetau::fail "$where: a latch capture needs the time borrowing lines, and $name is missing"
            }
        }
        return [expr {$period - 2.0 * ([dict get $figures max_borrow] - [dict get $figures actual_borrow])}]
    }
    return [expr {$period - [dict get $figures slack]}]
}

# SPICE CIRCUIT
# Each clock pin is driven by the search's source, or by a clock gate that the source drives with
# its enable held high. Returns the instance lines and loads, and the net of the clock pin.
proc whetau::paths::clock_wiring {role clock instance source} {
    set driver [dict get $clock cell]
    set pin [dict get $clock pin]
    if {[dict get $clock driver] eq "port"} {
        return [dict create net $source lines {} loads {}]
    }
    if {[whetau::cells::kind $driver] ne "statetable"} {
        whetau::fail "timed path: the $role clock comes from $driver, which is neither a port nor a clock gate"
    }
    set gated ${source}_gated
    set nets [dict create CLK $source GCLK $gated]
    foreach input [whetau::cells::inputs $driver] {
        if {$input ne "CLK"} {
            dict set nets $input vpwr
        }
    }
    set other 0.0
    set loads [whetau::paths::net_loads [dict get $clock lines] "$role clock net [dict get $clock net]"]
    foreach load [dict get $loads loads] {
        if {[lindex $load 0] ne "$instance/$pin"} {
            set other [expr {$other + [lindex $load 2]}]
        }
    }
    set line [whetau::deck::instance $driver $nets x${role}_gate]
    return [dict create net $gated lines [list $line] loads [list "c${role}_gate $gated 0 [whetau::literal [expr {$other * 1e-12}]]"]]
}

# Levels of the pins that carry neither clock nor data, from the cell table's first side state
# of the data pin. Every input must end with a net.
proc whetau::paths::cell_nets {cell clock_pin clock_net data_pin data_net out_net} {
    set nets [dict create $clock_pin $clock_net $data_pin $data_net [whetau::cells::get $cell output] $out_net]
    set side {}
    foreach constraint [whetau::cells::get $cell constraints] {
        if {[dict get $constraint pin] eq $data_pin} {
            set side [lindex [dict get $constraint sides] 0]
        }
    }
    dict for {pin level} $side {
        dict set nets $pin [expr {$level ? "vpwr" : "vgnd"}]
    }
    foreach input [whetau::cells::inputs $cell] {
        if {![dict exists $nets $input]} {
            whetau::fail "timed path: input $input of $cell has no level (data pin $data_pin)"
        }
    }
    return $nets
}

# Control-language lines that fill vector name with a piecewise-linear list of {time level}
# pairs, each corner moved by its own multiple of nudge (0.1 fs), so that no two corners lie a
# whole number of steps apart.
proc whetau::paths::pwl_lines {name points indent} {
    set lines [list "${indent}let $name = vector([expr {2 * [llength $points]}])"]
    set i 0
    foreach point $points {
        lassign $point time level
        lappend lines "${indent}let $name\[[expr {2 * $i}]\] = $time + [expr {$i + 1}] * nudge"
        lappend lines "${indent}let $name\[[expr {2 * $i + 1}]\] = $level"
        incr i
    }
    return [join $lines \n]
}

proc whetau::paths::stimulus {check latch duty} {
    set store {{0 0} {ta 0} {{ta + tfast} vdd} {{ta + 3e-10} vdd} {{ta + 3e-10 + tfast} 0} {tb 0} {{tb + tfast} vdd} {{tb + 3e-10} vdd} {{tb + 3e-10 + tfast} 0}}
    set third {{tc 0} {{tc + tfast} vdd} {{tc + 3e-10} vdd} {{tc + 3e-10 + tfast} 0}}
    set launch {{{t1 - rclk / 2} 0} {{t1 + rclk / 2} vdd}}
    set pulse {{{t1 - rclk / 2} 0} {{t1 + rclk / 2} vdd} {{t1 + x / 2 - rclk / 2} vdd} {{t1 + x / 2 + rclk / 2} 0}}
    set next {{{t1 + x - rclk / 2} 0} {{t1 + x + rclk / 2} vdd}}
    if {$check eq "setup"} {
        set data {{0 {v0 * vdd}} {{tb + 5e-10} {v0 * vdd}} {{tb + 5e-10 + tfast} {v1 * vdd}}}
        if {$latch} {
            set capture [concat $store $pulse]
            set end "t1 + x / 2 + rclk / 2 + settle"
        } elseif {$duty eq "half"} {
            set capture [concat $store $pulse $next]
            set end "t1 + x + rclk / 2 + settle"
        } else {
            set capture [concat $store $next]
            set end "t1 + x + rclk / 2 + settle"
        }
        return [dict create DATA_PWL [pwl_lines pd $data ""] CLOCK_PWL "[pwl_lines pl [concat $store $launch] {  }]\n[pwl_lines pc $capture {  }]" \
            END $end LAUNCH_AT "tb + 1.5e-9" KEEP v1]
    }
    set data {{0 {v1 * vdd}} {{tb + 5e-10} {v1 * vdd}} {{tb + 5e-10 + tfast} {v0 * vdd}} {{tc + 5e-10} {v0 * vdd}} {{tc + 5e-10 + tfast} {v1 * vdd}}}
    set capture [concat $store $next]
    return [dict create DATA_PWL [pwl_lines pd $data ""] CLOCK_PWL "[pwl_lines pl [concat $store $third $launch] {  }]\n[pwl_lines pc $capture {  }]" \
        END "t1 + rclk / 2 + settle + (x + abs(x)) / 2" LAUNCH_AT "tc + 1.5e-9" KEEP v0]
}

# DECKS
# path is one entry of whetau::paths::resolve. Returns the deck text.
proc whetau::paths::deck {path corner context {duty short}} {
    variable tmax
    variable tolerance
    variable margin_share
    variable pushout
    variable rail
    set header [dict get $context header]
    set conditions [whetau::corner::get $corner]
    set check [dict get $path check]
    set latch [expr {[whetau::cells::kind [dict get $path capture_cell]] eq "latch"}]
    set ramp [expr {[whetau::deck::ramp [dict get $path clock_slew] $header] * [whetau::unit_scale [dict get $header time_unit] time]}]

    set launch_clock [clock_wiring launch [dict get $path launch_clock] [dict get $path launch] lclk]
    set capture_clock [clock_wiring capture [dict get $path capture_clock] [dict get $path capture] cclk]
    set launch_nets [cell_nets [dict get $path launch_cell] [dict get $path launch_clock pin] [dict get $launch_clock net] \
        [dict get $path launch_pin] data path]
    set capture_nets [cell_nets [dict get $path capture_cell] [dict get $path capture_clock pin] [dict get $capture_clock net] \
        [dict get $path pin] path out]
    set instances [concat [dict get $launch_clock lines] [dict get $capture_clock lines] \
        [list [whetau::deck::instance [dict get $path launch_cell] $launch_nets xlaunch] \
            [whetau::deck::instance [dict get $path capture_cell] $capture_nets xcapture]]]
    set loads [concat [dict get $launch_clock loads] [dict get $capture_clock loads] \
        [list "cpath path 0 [whetau::literal [expr {[dict get $path path_load] * 1e-12}]]" \
            "cout out 0 [whetau::literal [expr {[dict get $path out_load] * 1e-12}]]"]]
    set netlists {}
    foreach cell [lsort -unique [concat [dict get $path launch_cell] [dict get $path capture_cell] \
            [lmap role {launch_clock capture_clock} {expr {[dict get $path $role driver] eq "port" ? [continue] : [dict get $path $role cell]}}]]] {
        set file [whetau::builddir netlists $cell.spice]
        if {![file exists $file]} {
            whetau::fail "timed path [dict get $path name]: no netlist $file of $cell, which make characterise or make sample extracts"
        }
        lappend netlists ".include \"[file normalize $file]\""
    }

    # Windows of the search. Where the capture clock is high for half the period, that half must
    # hold both of its ramps, so a period below two ramps is never simulated.
    if {$duty ni {short half}} {
        whetau::fail "timed path [dict get $path name]: duty '$duty' is neither short nor half"
    }
    if {$check eq "setup" && ($latch || $duty eq "half")} {
        set pass 3e-9
        set fail [expr {2.0 * $ramp + 2e-12}]
    } elseif {$check eq "setup"} {
        set pass 3e-9
        set fail 5e-11
    } else {
        set pass -3e-10
        set fail 1e-9
    }
    # The bracket predicted from OpenSTA's figure, 10% either side. Each end is simulated, so the
    # prediction sets only how many steps the search takes.
    set figure [expr {[dict get $path sta] * 1e-9}]
    set margin [expr {$margin_share * abs($figure)}]
    if {$check eq "setup"} {
        set predicted_pass [expr {min($pass, $figure + $margin)}]
        set predicted_fail [expr {max($fail, $figure - $margin)}]
    } else {
        set predicted_pass [expr {max($pass, $figure - $margin)}]
        set predicted_fail [expr {min($fail, $figure + $margin)}]
    }
    # the bisection of the whole window, and the reference run, both predicted ends and the
    # window's failing end
    set steps [expr {int(ceil(log(abs($pass - $fail) / $tolerance) / log(2))) + 4}]

    set map [dict create PATH [dict get $path name] CHECK $check EDGE [dict get $path edge] CORNER $corner \
        MODELS [dict get $context models] NETLISTS [join $netlists \n] TEMP [dict get $conditions temp] \
        OPTIONS [whetau::deck::option_line [dict get $context options]] VDD [dict get $conditions vdd] \
        DATA data LAUNCH_CLOCK lclk CAPTURE_CLOCK cclk INSTANCES [join $instances \n] LOADS [join $loads \n] \
        TMAX [whetau::deck::tmax [dict get $context options] $tmax] RAMP [whetau::literal $ramp] LATCH $latch \
        VALUE [expr {[dict get $path edge] eq "rise" ? 1 : 0}] PUSHOUT $pushout RAIL $rail \
        TOLERANCE [whetau::literal $tolerance] PASS_END [whetau::literal $pass] FAIL_END [whetau::literal $fail] \
        PREDICTED_PASS [whetau::literal $predicted_pass] PREDICTED_FAIL [whetau::literal $predicted_fail] STEPS $steps OUT out NET path CAPTURE_PIN [dict get $capture_clock net]]
    set map [dict merge $map [stimulus $check $latch $duty]]
    return [whetau::deck::fill [whetau::deck::template path] $map]
}

proc whetau::paths::job {design entry corner context {duty short}} {
    return [dict create id [list path $design [dict get $entry name] [dict get $entry check] [dict get $entry edge] $duty] \
        deck [whetau::paths::deck $entry $corner $context $duty] \
        figures {pass_end fail_end reference steps fallbacks bracket converged} may_fail $whetau::paths::may_fail]
}

# RESOLVED PATHS
# The OpenSTA log and the design's path list, as one entry per path, check and data edge with
# the cells, clocks, loads in pF and OpenSTA's figure in ns.
proc whetau::paths::resolve {log definitions} {
    set entries {}
    dict for {name definition} $definitions {
        set where "timed path $name"
        if {![dict exists $log paths $name]} {
            whetau::fail "$where: the OpenSTA log has no such path"
        }
        set found [dict get $log paths $name]
        foreach role {launch capture} {
            if {![dict exists $log clocks $name $role]} {
                whetau::fail "$where: the OpenSTA log has no $role clock"
            }
            if {![dict exists $log nets $name [expr {$role eq "launch" ? "path" : "out"}]]} {
                whetau::fail "$where: the OpenSTA log has no net report of the $role cell's output"
            }
        }
        set capture [dict get $found capture]
        set path_net [whetau::paths::net_loads [dict get $log nets $name path] "$where, net [dict get $definition launch]"]
        set other 0.0
        set reached 0
        foreach load [dict get $path_net loads] {
            if {[lindex $load 0] eq "$capture/[dict get $found pin]"} {
                incr reached
            } else {
                set other [expr {$other + [lindex $load 2]}]
            }
        }
        if {$reached != 1} {
            whetau::fail "$where: the launch net reaches $capture/[dict get $found pin] $reached times"
        }
        set out_net [whetau::paths::net_loads [dict get $log nets $name out] "$where, net [dict get $definition capture]"]
        set kind [whetau::cells::kind [dict get $found capture_cell]]
        foreach check [dict get $definition checks] {
            foreach edge {rise fall} {
                if {![dict exists $log checks $name $check $edge]} {
                    whetau::fail "$where: the OpenSTA log has no $check $edge report"
                }
                set figures [check_section [dict get $log checks $name $check $edge] "$where $check $edge" $check $edge \
                    $capture/[dict get $found pin]]
                lappend entries [dict create name $name check $check edge $edge \
                    launch [dict get $found launch] launch_cell [dict get $found launch_cell] \
                    launch_pin [expr {[dict exists $definition launch_pin] ? [dict get $definition launch_pin] : "D"}] \
                    capture $capture capture_cell [dict get $found capture_cell] pin [dict get $found pin] \
                    launch_clock [dict get $log clocks $name launch] capture_clock [dict get $log clocks $name capture] \
                    path_load $other out_load [dict get $out_net total] clock_slew $whetau::sta::input_slew \
                    sta [sta_figure $figures $kind $check $whetau::sta::period "$where $check $edge"] figures $figures]
            }
        }
    }
    return $entries
}

# COMPARISON
# OpenSTA against SPICE per entry, the error taken on the SPICE value. Returns the rows, the
# worst (largest |error|, the first of equal ones) and the entries past the bound.
proc whetau::paths::compare {entries spice} {
    variable bound
    set rows {}
    set worst {}
    set misses {}
    foreach entry $entries {
        set key [list [dict get $entry name] [dict get $entry check] [dict get $entry edge]]
        if {![dict exists $spice $key]} {
            whetau::fail "timed path [join $key]: no SPICE result"
        }
        set simulated [dict get $spice $key]
        set timed [dict get $entry sta]
        if {![whetau::is_number $simulated] || ![whetau::is_number $timed] || $simulated == 0} {
            whetau::fail "timed path [join $key]: OpenSTA '$timed' ns and SPICE '$simulated' ns must be numbers, SPICE not zero"
        }
        set error [expr {100.0 * ($timed - $simulated) / abs($simulated)}]
        set row [list {*}$key $timed $simulated $error]
        lappend rows $row
        if {![llength $worst] || abs($error) > abs([lindex $worst end])} {
            set worst $row
        }
        if {abs($error) > $bound} {
            lappend misses $row
        }
    }
    if {![llength $rows]} {
        whetau::fail "timed paths: nothing to compare"
    }
    return [dict create rows $rows worst $worst misses $misses]
}

proc whetau::paths::text {comparison} {
    variable bound
    set lines [list [format "%-8s %-6s %-5s %12s %12s %9s" path check edge "OpenSTA ns" "SPICE ns" "error %"]]
    foreach row [dict get $comparison rows] {
        lassign $row name check edge timed simulated error
        lappend lines [format "%-8s %-6s %-5s %12.4f %12.4f %+9.2f" $name $check $edge $timed $simulated $error]
    }
    lassign [dict get $comparison worst] name check edge - - error
    lappend lines "worst: $name $check $edge [format %+.2f $error]% (bound [format %.1f $bound]%)"
    foreach row [dict get $comparison misses] {
        lassign $row name check edge - - error
        lappend lines "miss: $name $check $edge [format %+.2f $error]%"
    }
    return [join $lines \n]
}

# RUN
# Maps the design on the Liberty where no netlist is given, times its paths in OpenSTA, searches
# each in SPICE on the characterised netlists, and writes OUT/paths.txt. A miss is returned in
# the comparison and not raised, so the caller can record the table before it fails.
proc whetau::paths::run {design liberty out args} {
    set options [whetau::parse_options paths [dict create -netlist "" -corner [whetau::corner::default] -jobs 2] $args]
    set corner [dict get $options -corner]
    if {[info commands whetau::sta::run] eq ""} {
        uplevel #0 [list source [file join [whetau::root] sta sta.tcl]]
    }
    set definitions [whetau::paths::of $design]
    whetau::synth::require $liberty $design
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [dict get [whetau::synth::run $design $liberty [file join $out synth] $corner] netlist]
    }
    file mkdir $out
    set subset [whetau::sta::kit_library $design $netlist $corner $out]

    # OPENSTA
    set script [whetau::paths::sta_script $liberty $subset $netlist [whetau::synth::top $design] $definitions $out]
    set log [file join $out paths_sta.log]
    file delete $log
    if {[catch {exec sta -no_init -no_splash -exit $script >& $log} message]} {
        whetau::fail "OpenSTA failed on the timed paths of $design: $message (log $log)"
    }
    set parsed [whetau::paths::parse_log $log]
    whetau::paths::check_units [dict get $parsed units] "OpenSTA log $log"
    set entries [whetau::paths::resolve $parsed $definitions]

    # SPICE
    set kitlib [whetau::corner::kit_liberty $corner]
    set context [dict create models [whetau::deck::models $corner] header [whetau::header::load $kitlib] \
        options [whetau::deck::merge_options {}]]
    set jobs [lmap entry $entries {whetau::paths::job $design $entry $corner $context}]
    set results [whetau::pool::run $jobs -jobs [dict get $options -jobs] -label "timed paths $design"]
    set spice {}
    set transients 0
    set fallbacks 0
    foreach job $jobs entry $entries {
        set figures [whetau::pool::figures_of $results $job "timed path"]
        set key [list [dict get $entry name] [dict get $entry check] [dict get $entry edge]]
        if {[dict get $figures bracket] != 1} {
            whetau::fail "timed path [join $key]: the search window does not hold (the passing end failed or the failing end passed)"
        }
        if {[dict get $figures converged] != 1} {
            whetau::fail "timed path [join $key]: the search did not close to [whetau::literal $whetau::paths::tolerance] s"
        }
        dict set spice $key [expr {[dict get $figures pass_end] * 1e9}]
        incr transients [dict get $figures steps]
        incr fallbacks [dict get $figures fallbacks]
    }
    set comparison [whetau::paths::compare $entries $spice]
    set text "[whetau::paths::text $comparison]\nsearches: [llength $jobs], transients: $transients, predicted bracket ends that fell back: $fallbacks"
    whetau::write_atomic [file join $out paths.txt] "$text\n"
    return [dict create comparison $comparison text $text log $log netlist $netlist]
}
