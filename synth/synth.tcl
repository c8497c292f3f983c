lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require whetau

namespace eval whetau::synth {
    variable dir [file dirname [file normalize [info script]]]
    variable corner tt_025C_1v80

    # DESIGNS
    # Each design's default Liberty is a path under build/, written by the make target beside it.
    variable designs {
        flops {
            source flops.sv
            top whetau_flops
            liberty {lib tt_025C_1v80 whetau_tt_025C_1v80.lib}
            make characterise
            expected {
                sky130_fd_sc_hd__dfxtp_2  7
                sky130_fd_sc_hd__dfrtp_4  4
                sky130_fd_sc_hd__sdfxtp_1 4
                sky130_fd_sc_hd__edfxtp_1 4
                sky130_fd_sc_hd__dlxtp_1  4
                sky130_fd_sc_hd__dlclkp_2 1
            }
        }
        sample {
            source sample.sv
            top whetau_sample
            liberty {sample tt_025C_1v80 whetau_tt_025C_1v80.lib}
            make sample
            expected {
                sky130_fd_sc_hd__dfxtp_2  11
                sky130_fd_sc_hd__dlclkp_2 1
            }
        }
    }

    # Lines that name warnings or errors without reporting one: the summary of read_slang and
    # two notes ABC prints on every run with the kit Liberty. Any other fails the run.
    variable quiet {
        {^Build succeeded: 0 errors, 0 warnings$}
        {^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$}
        {^ABC: Warning: Detected \d+ multi-output cells \(for example, "\w+"\)\.$}
    }

    # internal Yosys flop and latch types, fine-grained ($_DFF_P_) and coarse ($adff)
    variable flop_types {^\$(_(FF|DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_\w*|(dff|dffe|adff|adffe|sdff|sdffe|sdffce|dffsr|dffsre|aldff|aldffe|dlatch|adlatch|dlatchsr|sr|ff))$}

    variable kit_memo {}
}

# DESIGN AND LIBERTY
proc whetau::synth::design {name} {
    variable designs
    if {![dict exists $designs $name]} {
        whetau::fail "unknown design '$name' (known: [join [dict keys $designs] {, }])"
    }
    return [dict get $designs $name]
}

proc whetau::synth::expected {design} {
    return [dict get [design $design] expected]
}

proc whetau::synth::top {design} {
    return [dict get [design $design] top]
}

proc whetau::synth::liberty {design} {
    return [whetau::builddir {*}[dict get [design $design] liberty]]
}

proc whetau::synth::require {path design} {
    set target [dict get [design $design] make]
    if {![file exists $path]} {
        whetau::fail "our Liberty $path is missing: run make $target first"
    }
    if {![file isfile $path] || ![file readable $path]} {
        whetau::fail "cannot read our Liberty $path"
    }
    return $path
}

proc whetau::synth::library_name {path} {
    set f [open $path]
    set head [read $f 4096]
    close $f
    if {![regexp {(?:^|\n)\s*library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $head -> name]} {
        whetau::fail "Liberty $path: no library group in its first 4096 characters"
    }
    return $name
}

# KIT CELLS
# Cell groups of the kit Liberty, each up to the start of the next. A group whose braces do not
# balance there would be cut wrongly, so it fails.
proc whetau::synth::kit_cells {path} {
    variable kit_memo
    if {[dict exists $kit_memo $path]} {
        return [dict get $kit_memo $path]
    }
    set text [whetau::read_file $path]
    set starts [regexp -all -indices -inline -line {^[ \t]*cell[ \t]*\([ \t]*"?(\w+)"?[ \t]*\)[ \t]*\{} $text]
    if {[llength $starts] == 0} {
        whetau::fail "kit Liberty $path holds no cell group"
    }
    set close [string last "\}" $text]
    set count [expr {[llength $starts] / 2}]
    set cells {}
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $starts [expr {2 * $i}] 0]
        set name [string range $text {*}[lindex $starts [expr {2 * $i + 1}]]]
        if {$i + 1 < $count} {
            set last [expr {[lindex $starts [expr {2 * $i + 2}] 0] - 1}]
        } else {
            set last [expr {$close - 1}]
        }
        set group [string range $text $first $last]
        if {[regexp -all "\{" $group] != [regexp -all "\}" $group]} {
            whetau::fail "kit Liberty $path: the group of cell $name does not close before the next cell"
        }
        set sequential [regexp {\m(ff|latch|ff_bank|latch_bank|statetable)\s*\(|\mclock_gating_integrated_cell\M} $group]
        dict set cells $name [dict create first $first last $last sequential $sequential]
    }
    set kit [dict create text $text header [string range $text 0 [expr {[lindex $starts 0 0] - 1}]] cells $cells]
    dict set kit_memo $path $kit
    return $kit
}

# A Liberty of the kit's header and the named cells, for reading the kit's combinational cells
# in OpenSTA.
proc whetau::synth::kit_subset {kit names} {
    set text [dict get $kit header]
    foreach name $names {
        if {![dict exists $kit cells $name]} {
            whetau::fail "cell $name is not in the kit Liberty"
        }
        set cell [dict get $kit cells $name]
        append text [string range [dict get $kit text] [dict get $cell first] [dict get $cell last]]
    }
    return "$text\}\n"
}

# YOSYS
proc whetau::synth::run {design liberty out {corner ""}} {
    variable dir
    if {$corner eq ""} {
        set corner $whetau::synth::corner
    }
    set row [design $design]
    set top [dict get $row top]
    require $liberty $design
    set kit_liberty [whetau::corner::kit_liberty $corner]
    file mkdir $out
    set netlist [file join $out $top.v]
    set log [file join $out yosys.log]
    file delete $netlist $log

    set source [file join $dir [dict get $row source]]
    set environment [list WHETAU_LIBERTY $liberty WHETAU_KIT_LIBERTY $kit_liberty WHETAU_SOURCE $source \
        WHETAU_NETLIST $netlist WHETAU_TOP $top]
    set saved {}
    foreach {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set status [catch {exec yosys -q -l $log -c [file join $dir yosys.tcl] 2>@1} output]
    dict for {name value} $saved {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        set errors {}
        if {[file readable $log]} {
            set errors [lsearch -all -inline -regexp [split [whetau::read_file $log] \n] {^ERROR|: error: }]
        }
        if {[llength $errors] == 0} {
            set errors [list [lindex [split [string trim $output] \n] end]]
        }
        set message "yosys failed on $liberty: [join $errors {; }] (log $log)"
        set missing [lsort -unique [regexp -all -inline {unknown module '(?:\w+)'} [join $errors \n]]]
        if {[llength $missing]} {
            set names [lmap item $missing {lindex [split $item '] 1}]
            append message ". Our Liberty lacks [join $names {, }], which the design instantiates: run make [dict get $row make] first"
        }
        whetau::fail $message
    }

    set mapped [check_log $log]
    set cells [netlist_cells $netlist]
    set counts [check_cells $cells [kit_cells $kit_liberty] [dict get $row expected]]
    return [dict create netlist $netlist log $log mapped $mapped counts $counts]
}

# The dfflibmap lines of the log, internal type to cell and count
proc whetau::synth::check_log {log} {
    variable quiet
    set lines [split [whetau::read_file $log] \n]
    foreach line $lines {
        if {![regexp -nocase {warning|error} $line]} {
            continue
        }
        set known 0
        foreach pattern $quiet {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            whetau::fail "yosys log $log: $line"
        }
    }
    if {[lsearch -regexp $lines {Executing DFFLIBMAP pass}] < 0} {
        whetau::fail "yosys log $log: dfflibmap did not run"
    }
    set mapped {}
    foreach line $lines {
        if {[regexp {^\s*mapped (\d+) \$(\S+) cells to \\(\S+) cells\.$} $line -> count type cell]} {
            dict set mapped \$$type [list $cell $count]
        }
    }
    if {[dict size $mapped] == 0} {
        whetau::fail "yosys log $log: dfflibmap mapped no cell"
    }
    return $mapped
}

# NETLIST
# The instances of the one module of a netlist written by write_verilog -noattr -noexpr, as a
# list of instance and cell type. A line of any other form fails.
proc whetau::synth::netlist_cells {path} {
    set identifier {(\\\S+ |[A-Za-z_][\w$]*)}
    set pin {^    \.\w+\(.*\),?$}
    set comment {(?: /\* \S+ \*/)?}
    set number 0
    set state outside
    set modules {}
    set cells {}
    foreach line [split [string trimright [whetau::read_file $path] \n] \n] {
        incr number
        switch -- $state {
            outside {
                if {[regexp {^\s*$} $line] || [regexp {^/\*.*\*/$} $line]} {
                    continue
                }
                if {[regexp "^module $identifier\\(.*\\);\$" $line -> name]} {
                    lappend modules [string trim $name]
                    set state module
                    continue
                }
            }
            module {
                if {$line eq "endmodule"} {
                    set state outside
                    continue
                }
                if {[regexp "^  (input|output|inout|wire)( \\\[\\d+:\\d+\\\])? $identifier;\$" $line]
                        || [regexp {^  assign \S.* = \S.*;$} $line]} {
                    continue
                }
                if {[regexp "^  $identifier $identifier$comment \\(\$" $line -> type name]} {
                    lappend cells [list [string trimleft [string trim $name] \\] [string trimleft [string trim $type] \\]]
                    set state pins
                    continue
                }
                if {[regexp "^  $identifier #\\(\$" $line -> type]} {
                    set state parameters
                    continue
                }
            }
            parameters {
                if {[regexp $pin $line]} {
                    continue
                }
                if {[regexp "^  \\) $identifier$comment \\(\$" $line -> name]} {
                    lappend cells [list [string trimleft [string trim $name] \\] [string trimleft [string trim $type] \\]]
                    set state pins
                    continue
                }
            }
            pins {
                if {[regexp $pin $line]} {
                    continue
                }
                if {$line eq "  );"} {
                    set state module
                    continue
                }
            }
        }
        whetau::fail "netlist $path line $number does not parse: $line"
    }
    if {$state ne "outside"} {
        whetau::fail "netlist $path ends inside a module"
    }
    if {[llength $modules] != 1} {
        whetau::fail "netlist $path holds [llength $modules] modules, not one"
    }
    return $cells
}

# Every flop and latch must be one of ours, in the expected numbers, and every other cell a
# combinational cell of the kit. Returns the count of each of our cells.
proc whetau::synth::check_cells {cells kit expected} {
    variable flop_types
    set problems {}
    set counts {}
    foreach name [dict keys $expected] {
        dict set counts $name 0
    }
    foreach cell $cells {
        lassign $cell instance type
        if {[dict exists $expected $type]} {
            dict incr counts $type
        } elseif {[regexp $flop_types $type]} {
            lappend problems "unmapped flop $type ($instance)"
        } elseif {[string match {$*} $type]} {
            lappend problems "unmapped cell $type ($instance)"
        } elseif {![dict exists $kit cells $type]} {
            lappend problems "cell $type ($instance) is neither ours nor the kit's"
        } elseif {[dict get $kit cells $type sequential]} {
            lappend problems "flop or latch mapped to the kit's $type ($instance), not ours"
        }
    }
    dict for {name count} $counts {
        if {$count != [dict get $expected $name]} {
            lappend problems "$count instances of $name, expected [dict get $expected $name]"
        }
    }
    if {[llength $problems]} {
        whetau::fail "mapped netlist: [join $problems {; }]"
    }
    return $counts
}

# COMMAND LINE
# -design, then -liberty and -out defaulting by design, and any further options of the caller
proc whetau::synth::options {who arguments {more {}}} {
    set options [whetau::parse_options $who [dict create -design flops -liberty "" -out "" {*}$more] $arguments]
    set design [dict get $options -design]
    if {[dict get $options -liberty] eq ""} {
        dict set options -liberty [liberty $design]
    }
    if {[dict get $options -out] eq ""} {
        dict set options -out [whetau::builddir $who $design]
    }
    return $options
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    whetau::main synth {
        set options [whetau::synth::options synth $argv]
        set design [dict get $options -design]
        set result [whetau::synth::run $design [dict get $options -liberty] [dict get $options -out]]
        dict for {type mapping} [dict get $result mapped] {
            puts "dfflibmap: [lindex $mapping 1] $type to [lindex $mapping 0]"
        }
        dict for {cell count} [dict get $result counts] {
            puts "mapped: $count $cell"
        }
        puts "wrote [dict get $result netlist]"
    }
}
