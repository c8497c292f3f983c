source [file join [file dirname [info script]] common.tcl]

set header [whetau::header::load [whetau::corner::kit_liberty tt_025C_1v80]]
set cell sky130_fd_sc_hd__dfxtp_2

# a cell whose four corners all differ, in seconds and farads
set data [dict create area 21.2704 max_transition 1.5 \
    constraints [dict create {D CLK setup_rising} [dict create arc {pin D related CLK type setup_rising} \
        index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} \
        rise_constraint {{1.5e-10 2e-10 2.5e-10} {1e-10 1.5e-10 2e-10} {5e-11 1e-10 1.5e-10}} \
        fall_constraint {{-1e-11 2e-11 3e-11} {4e-11 5e-11 6e-11} {7e-11 8e-11 9e-11}}]] \
    delays [dict create {Q CLK rising_edge} [dict create arc {pin Q related CLK timing_type rising_edge timing_sense non_unate} \
        index_1 {0.01 1.5} index_2 {0.0005 0.3} \
        cell_rise {{2.8e-10 1.4e-9} {5e-10 1.6e-9}} cell_fall {{3e-10 8e-10} {5.1e-10 1e-9}} \
        rise_transition {{2e-11 1.6e-9} {2.1e-11 1.61e-9}} fall_transition {{1.9e-11 6.5e-10} {1.95e-11 6.6e-10}}]] \
    capacitance [dict create CLK {rise_capacitance 2e-15 fall_capacitance 1.8e-15} D {rise_capacitance 1.7e-15 fall_capacitance 1.6e-15}]]

# made-up 2x2 tables for the other five cells, in seconds, whose four corners all differ
proc corners {base} {
    list [list $base [expr {2 * $base}]] [list [expr {3 * $base}] [expr {5 * $base}]]
}

proc constraint_data {pin related type base} {
    dict create arc [dict create pin $pin related $related type $type] index_1 {0.01 1.5} index_2 {0.01 1.5} \
        rise_constraint [corners $base] fall_constraint [corners [expr {-$base}]] \
        rise_constraint_passfail [corners $base] fall_constraint_passfail [corners $base] \
        rise_constraint_steps {{9 9} {9 9}} fall_constraint_steps {{9 9} {9 9}} \
        rise_constraint_fallbacks {{0 0} {0 0}} fall_constraint_fallbacks {{0 0} {0 0}} rise_constraint_margin {{1 1} {1 1}}
}

proc delay_data {pin related type sense largest base {tables {cell_rise cell_fall rise_transition fall_transition}}} {
    set data [dict create arc [dict create pin $pin related $related timing_type $type timing_sense $sense] \
        index_1 {0.01 1.5} index_2 [list 0.0005 $largest]]
    set step 0
    foreach name $tables {
        dict set data $name [corners [expr {$base * (1 + $step)}]]
        incr step
    }
    return $data
}

proc cell_data {area constraints delays inputs} {
    set capacitance {}
    set step 0
    foreach pin $inputs {
        dict set capacitance $pin [list rise_capacitance [expr {(1.5 + $step) * 1e-15}] fall_capacitance [expr {(1.4 + $step) * 1e-15}]]
        incr step
    }
    dict create area $area max_transition 1.5 constraints $constraints delays $delays capacitance $capacitance
}

proc setup_hold {pin related edge base} {
    dict create [list $pin $related setup_$edge] [constraint_data $pin $related setup_$edge $base] \
        [list $pin $related hold_$edge] [constraint_data $pin $related hold_$edge [expr {-$base / 2}]]
}

set sample [dict create $cell $data]
dict set sample sky130_fd_sc_hd__dfrtp_4 [cell_data 25.024 [setup_hold D CLK rising 1.2e-10] [dict create \
    {Q CLK rising_edge} [delay_data Q CLK rising_edge non_unate 0.55 3e-10] \
    {Q RESET_B clear} [delay_data Q RESET_B clear positive_unate 0.55 2.5e-10 {cell_fall fall_transition}]] {CLK D RESET_B}]
dict set sample sky130_fd_sc_hd__sdfxtp_1 [cell_data 26.2752 \
    [dict merge [setup_hold D CLK rising 2e-10] [setup_hold SCD CLK rising 2.1e-10] [setup_hold SCE CLK rising 2.7e-10]] \
    [dict create {Q CLK rising_edge} [delay_data Q CLK rising_edge non_unate 0.16 3.1e-10]] {CLK D SCD SCE}]
dict set sample sky130_fd_sc_hd__edfxtp_1 [cell_data 30.0288 [dict merge [setup_hold D CLK rising 2.2e-10] [setup_hold DE CLK rising 3e-10]] \
    [dict create {Q CLK rising_edge} [delay_data Q CLK rising_edge non_unate 0.17 3.2e-10]] {CLK D DE}]
dict set sample sky130_fd_sc_hd__dlxtp_1 [cell_data 15.0144 [setup_hold D GATE falling 1.1e-10] [dict create \
    {Q GATE rising_edge} [delay_data Q GATE rising_edge non_unate 0.16 2.9e-10] \
    {Q D combinational} [delay_data Q D combinational positive_unate 0.12 2.2e-10]] {D GATE}]
dict set sample sky130_fd_sc_hd__dlclkp_2 [cell_data 18.768 [setup_hold GATE CLK rising 9e-11] \
    [dict create {GCLK CLK combinational} [delay_data GCLK CLK combinational positive_unate 0.29 1.8e-10]] {CLK GATE}]

proc write_sample {cells {name sample.lib}} {
    set dir [makeDirectory liberty]
    set path [file join $dir $name]
    set f [open $path w]
    puts $f [whetau::liberty::text whetau_sample $::header $cells "bin/whetau characterise -cells dfxtp_2"]
    close $f
    return $path
}

proc written {} {
    write_sample [dict create $::cell $::data]
}

# the text of one cell group, up to its closing brace
proc cell_section {text name} {
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "cell $name not written"
    }
    set end [string first "\n    \}\n" $text $start]
    if {$end < 0} {
        error "cell $name not closed"
    }
    string range $text $start [expr {$end + 5}]
}

# the text of one pin group of a cell, up to the next pin, the test_cell or the end of the cell
proc pin_section {text name pin} {
    set body [cell_section $text $name]
    set start [string first "        pin (\"$pin\")" $body]
    if {$start < 0} {
        error "pin $pin of $name not written"
    }
    set ends [list [expr {[string length $body] - 5}]]
    foreach mark {"        pin (" "        test_cell ("} {
        set at [string first $mark $body [expr {$start + 1}]]
        if {$at >= 0} {
            lappend ends $at
        }
    }
    string range $body $start [expr {[tcl::mathfunc::min {*}$ends] - 1}]
}

test liberty-units-time {a setup of 1.5e-10 s is written as 0.15 in ns} -body {
    regexp {rise_constraint \("whetau_constraint_3x3"\) \{[^\}]*values\("0\.1500000000, 0\.2000000000, 0\.2500000000"} [whetau::read_file [written]]
} -result 1

test liberty-units-capacitance {2e-15 F is written as 0.002 in pf} -body {
    regexp {rise_capacitance : 0\.0020000000;} [whetau::read_file [written]]
} -result 1

test liberty-header-read-back {the written header reads back with the kit's units and thresholds} -body {
    set back [whetau::header::load [written]]
    list [dict get $back time_unit] [dict get $back capacitive_load_unit] [dict get $back slew_lower_threshold_pct_rise] \
        [dict get $back slew_derate_from_library] [dict get $back voltage_map VPWR]
} -result {1ns {1.0 pf} 20.0 1.0 1.8}

test liberty-index-read-back {the written index values read back per table} -body {
    set grids [whetau::header::grids [written] $cell]
    list [dict get $grids {D CLK setup_rising rise_constraint} index_2] [dict get $grids {Q CLK rising_edge cell_fall} index_2]
} -result {{0.01 0.5 1.5} {0.0005 0.3}}

test liberty-command-comment {the file names the command that made it} -body {
    string match "/\* Generated by Whetau * bin/whetau characterise -cells dfxtp_2 \*/*" [whetau::read_file [written]]
} -result 1

test liberty-row-order {rows follow the related-pin slew, columns the constrained-pin slew} -body {
    regexp {fall_constraint \("whetau_constraint_3x3"\) \{[^\}]*values\("-0\.0100000000, 0\.0200000000, 0\.0300000000", \\\s*"0\.0400000000} [whetau::read_file [written]]
} -result 1

test liberty-bad-time-unit {a time unit Whetau does not write fails} -body {
    whetau::unit_scale "fast" time
} -returnCodes error -match glob -result {*does not parse*}

test liberty-unknown-unit {an unknown time unit fails} -body {
    whetau::unit_scale "1ks" time
} -returnCodes error -match glob -result {*not one Whetau writes*}

test liberty-ps-unit {a 1ps time unit scales by 1e-12} -body {
    whetau::unit_scale "1ps" time
} -result 1e-12

# GROUPS AND PINS OF THE SIX CELLS
set text [whetau::read_file [write_sample $sample]]

test liberty-group-ff-clear {dfrtp_4 is written as an ff with its clear} -body {
    string match {*
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
*} [cell_section $text sky130_fd_sc_hd__dfrtp_4]
} -result 1

test liberty-group-ff-scan {sdfxtp_1 is written as an ff whose next state is muxed by SCE} -body {
    string match {*
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
*} [cell_section $text sky130_fd_sc_hd__sdfxtp_1]
} -result 1

test liberty-group-latch {dlxtp_1 is written as a latch enabled by GATE} -body {
    string match {*
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
*} [cell_section $text sky130_fd_sc_hd__dlxtp_1]
} -result 1

test liberty-group-statetable {dlclkp_2 is written as a statetable over CLK and GATE} -body {
    string match {*
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
*} [cell_section $text sky130_fd_sc_hd__dlclkp_2]
} -result 1

test liberty-test-cell {sdfxtp_1 carries a test_cell with the scan signal types} -body {
    string match {*
        test_cell () {
            ff ("IQ", "IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    \}} [cell_section $text sky130_fd_sc_hd__sdfxtp_1]
} -result 1

test liberty-test-cell-only-scan {no other cell has a test_cell} -body {
    set out {}
    foreach name [dict keys $sample] {
        if {[string match {*test_cell*} [cell_section $text $name]]} {
            lappend out $name
        }
    }
    set out
} -result sky130_fd_sc_hd__sdfxtp_1

test liberty-nextstate-type {the scan flop's D, SCD and SCE carry their nextstate_type} -body {
    set out {}
    foreach pin {D SCD SCE} {
        regexp {nextstate_type : "([a-z_]+)";} [pin_section $text sky130_fd_sc_hd__sdfxtp_1 $pin] -> type
        lappend out $type
    }
    set out
} -result {data scan_in scan_enable}

test liberty-clock-gate-cell {dlclkp_2 is a latch_posedge clock gating cell} -body {
    regexp {\n        clock_gating_integrated_cell : "latch_posedge";\n} [cell_section $text sky130_fd_sc_hd__dlclkp_2]
} -result 1

test liberty-clock-gate-pins {the clock gate's CLK, GATE and GCLK carry their roles and GCLK its state function} -body {
    set name sky130_fd_sc_hd__dlclkp_2
    list [regexp {clock_gate_clock_pin : "true";} [pin_section $text $name CLK]] \
        [regexp {clock_gate_enable_pin : "true";} [pin_section $text $name GATE]] \
        [regexp {clock_gate_out_pin : "true";} [pin_section $text $name GCLK]] \
        [regexp {state_function : "\(CLK\*M0\)";} [pin_section $text $name GCLK]] \
        [regexp {clock_gate} [pin_section $text $name M0]]
} -result {1 1 1 1 0}

test liberty-clock-gate-internal {M0 is an internal pin naming its node, with no capacitance or timing} -body {
    pin_section $text sky130_fd_sc_hd__dlclkp_2 M0
} -result {        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
}

# the timing group of one arc of a pin
proc timing_section {pin_text related type} {
    foreach block [regexp -all -inline {timing \(\) \{.*?\n            \}} $pin_text] {
        if {[string match "*related_pin : \"$related\";*timing_type : \"$type\";*" $block]} {
            return $block
        }
    }
    error "no $type timing from $related"
}

test liberty-clear-arc {the clear arc has only its fall delay and fall transition} -body {
    set block [timing_section [pin_section $text sky130_fd_sc_hd__dfrtp_4 Q] RESET_B clear]
    list [regexp -all -inline {\m(?:cell_rise|cell_fall|rise_transition|fall_transition)\M} $block] \
        [regexp {timing_sense : "positive_unate";} $block]
} -result {{cell_fall fall_transition} 1}

test liberty-clear-arc-read-back {the clear arc reads back with its fall tables alone} -body {
    set grids [whetau::header::grids [write_sample $sample] sky130_fd_sc_hd__dfrtp_4]
    set out {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        lappend out [dict exists $grids [list Q RESET_B clear $table]]
    }
    set out
} -result {0 1 0 1}

test liberty-clock-arc-tables {the CLK to Q arc of dfrtp_4 has all four tables} -body {
    set block [timing_section [pin_section $text sky130_fd_sc_hd__dfrtp_4 Q] CLK rising_edge]
    regexp -all -inline {\m(?:cell_rise|cell_fall|rise_transition|fall_transition)\M} $block
} -result {cell_rise rise_transition cell_fall fall_transition}

test liberty-max-capacitance-once {Q of dlxtp_1 has two arcs and one max_capacitance, the smaller largest load} -body {
    regexp -all -inline {max_capacitance : [0-9.]+;} [pin_section $text sky130_fd_sc_hd__dlxtp_1 Q]
} -result {{max_capacitance : 0.1200000000;}}

test liberty-max-capacitance-order {the smaller largest load is taken in either order of the arcs} -body {
    set first [dict create {Q GATE rising_edge} {index_2 {0.0005 0.16}} {Q D combinational} {index_2 {0.0005 0.12}}]
    set second [dict create {Q D combinational} {index_2 {0.0005 0.12}} {Q GATE rising_edge} {index_2 {0.0005 0.16}}]
    list [whetau::liberty::max_capacitance dlxtp_1 Q $first] [whetau::liberty::max_capacitance dlxtp_1 Q $second]
} -result {0.12 0.12}

test liberty-max-capacitance-outputs {max_capacitance is written once on each output and never on an input} -body {
    set out {}
    dict for {name cellData} $sample {
        dict for {pin attributes} [whetau::cells::get $name pins] {
            set count [regexp -all {max_capacitance} [pin_section $text $name $pin]]
            if {$count != ([dict get $attributes direction] eq "output")} {
                lappend out "$name $pin $count"
            }
        }
    }
    set out
} -result {}

test liberty-pin-capacitance {every input pin of the six cells has its rise and fall capacitance} -body {
    set out {}
    dict for {name cellData} $sample {
        dict for {pin attributes} [whetau::cells::get $name pins] {
            set body [pin_section $text $name $pin]
            set has [expr {[regexp {rise_capacitance : } $body] && [regexp {fall_capacitance : } $body]}]
            if {$has != ([dict get $attributes direction] eq "input")} {
                lappend out "$name $pin"
            }
        }
    }
    set out
} -result {}

test liberty-latch-constraints {the latch's D is checked against GATE falling} -body {
    regexp -all -inline {timing_type : "[a-z_]+";} [pin_section $text sky130_fd_sc_hd__dlxtp_1 D]
} -result {{timing_type : "setup_falling";} {timing_type : "hold_falling";}}

test liberty-latch-arcs {Q of dlxtp_1 has a GATE rising_edge arc and a D combinational arc} -body {
    set body [pin_section $text sky130_fd_sc_hd__dlxtp_1 Q]
    list [regexp {timing_sense : "non_unate";} [timing_section $body GATE rising_edge]] \
        [regexp {timing_sense : "positive_unate";} [timing_section $body D combinational]]
} -result {1 1}

test liberty-report-keys {report-only keys of a constraint are not written} -body {
    regexp -all {passfail|_steps|fallbacks|margin} $text
} -result 0

# READERS
# A reader that is missing or cannot run fails the test.
proc sta_read {path {binary sta}} {
    if {[auto_execok $binary] eq ""} {
        error "$binary is not on PATH"
    }
    set script [file join [file dirname $path] read.tcl]
    set f [open $script w]
    puts $f "read_liberty $path"
    puts $f "puts \"cells read: \[llength \[get_lib_cells whetau_sample/*\]\]\""
    close $f
    if {[catch {exec $binary -no_init -exit $script 2>@1} output]} {
        error "$binary failed: $output"
    }
    set problems [regexp -all -inline -line -nocase {^.*\m(?:warning|error)\M.*$} $output]
    if {[llength $problems]} {
        error "$binary: [join $problems \n]"
    }
    if {![regexp {cells read: (\d+)} $output -> count]} {
        error "$binary printed no cell count: $output"
    }
    return $count
}

proc yosys_read {path {binary yosys}} {
    if {[auto_execok $binary] eq ""} {
        error "$binary is not on PATH"
    }
    if {[catch {exec $binary -p "read_liberty -lib $path" 2>@1} output]} {
        error "$binary failed: $output"
    }
    if {[regexp -line {^ERROR.*$} $output problem]} {
        error "$binary: $problem"
    }
    if {![regexp {Imported (\d+) cell types} $output -> count]} {
        error "$binary printed no cell count: $output"
    }
    return $count
}

test liberty-opensta-reads {OpenSTA reads the six cells with no warning} -body {
    sta_read [write_sample $sample]
} -result 6

test liberty-yosys-reads {Yosys reads the six cells with no error} -body {
    yosys_read [write_sample $sample]
} -result 6

# OWN GRIDS AND LEFT-OUT TABLES
# The rise table of dfxtp_2 D setup gets a 4x3 grid of its own, as the refined grids give, and
# the fall table keeps the 3x3 one.
proc refined {} {
    set data $::data
    dict set data constraints {D CLK setup_rising} rise_constraint_index_1 {0.01 0.255 0.5 1.5}
    dict set data constraints {D CLK setup_rising} rise_constraint_index_2 {0.01 0.5 1.5}
    dict set data constraints {D CLK setup_rising} rise_constraint \
        {{1.5e-10 2e-10 2.5e-10} {1.2e-10 1.7e-10 2.2e-10} {1e-10 1.5e-10 2e-10} {5e-11 1e-10 1.5e-10}}
    dict set data constraints {D CLK setup_rising} fall_constraint_index_1 {0.01 0.5 1.5}
    dict set data constraints {D CLK setup_rising} fall_constraint_index_2 {0.01 0.5 1.5}
    return $data
}

test liberty-edge-grid {each edge table is written with its own index values and template} -body {
    set text [whetau::liberty::text whetau_sample $::header [dict create $cell [refined]] test]
    list [regexp {rise_constraint \("whetau_constraint_4x3"\) \{\s*index_1\("0\.0100000000, 0\.2550000000, 0\.5000000000, 1\.5000000000"\);} $text] \
        [regexp {fall_constraint \("whetau_constraint_3x3"\) \{\s*index_1\("0\.0100000000, 0\.5000000000, 1\.5000000000"\);} $text] \
        [regexp {lu_table_template \("whetau_constraint_4x3"\)} $text] [regexp {lu_table_template \("whetau_constraint_3x3"\)} $text]
} -result {1 1 1 1}

test liberty-edge-grid-read-back {OpenSTA reads a cell whose two edge tables have different grids with no warning} -body {
    set path [write_sample [dict create $cell [refined]] refined.lib]
    sta_read $path
} -result 1

test liberty-left-out-edge {an edge table named in left_out is not written and the other edge is} -body {
    set data $::data
    dict set data left_out {{D CLK setup_rising rise_constraint}}
    set text [whetau::liberty::text whetau_sample $::header [dict create $cell $data] test]
    list [regexp {rise_constraint \(} $text] [regexp {fall_constraint \(} $text] [regexp {timing_type : "setup_rising";} $text]
} -result {0 1 1}

test liberty-left-out-group {a timing group whose two edges are left out is not written} -body {
    set data $::data
    dict set data left_out {{D CLK setup_rising fall_constraint} {D CLK setup_rising rise_constraint}}
    set text [whetau::liberty::text whetau_sample $::header [dict create $cell $data] test]
    list [regexp {_constraint \(} $text] [regexp {setup_rising} $text] [regexp {timing_type : "rising_edge";} $text]
} -result {0 0 1}

test liberty-opensta-warning {a warning from OpenSTA fails the read} -body {
    set path [write_sample $sample planted.lib]
    set planted [string map {{timing_type : "clear";} {timing_type : "clearing";}} [whetau::read_file $path]]
    set f [open $path w]
    puts -nonewline $f $planted
    close $f
    sta_read $path
} -returnCodes error -match glob -result {*unknown timing_type clearing*}

test liberty-yosys-error {an error from Yosys fails the read} -body {
    set path [write_sample $sample planted.lib]
    set planted [string map {{direction : "internal";} {direction : "inside";}} [whetau::read_file $path]]
    set f [open $path w]
    puts -nonewline $f $planted
    close $f
    yosys_read $path
} -returnCodes error -match glob -result {*ERROR*direction*}

test liberty-opensta-missing {a missing sta binary fails} -body {
    sta_read [write_sample $sample] nosta
} -returnCodes error -result {nosta is not on PATH}

test liberty-yosys-missing {a missing yosys binary fails} -body {
    yosys_read [write_sample $sample] noyosys
} -returnCodes error -result {noyosys is not on PATH}

# GARBLED CELL TABLE
# a copy of a cell table entry with one key replaced, under a name of its own
proc variant {from key value} {
    set body [whetau::cells::get $from]
    dict set body $key $value
    whetau::cells::define variant_cell $body
    return variant_cell
}

proc write_variant {from key value {data ""}} {
    set name [variant $from $key $value]
    if {$data eq ""} {
        set data [dict get $::sample [whetau::cells::full $from]]
    }
    whetau::liberty::text whetau_sample $::header [dict create $name $data] test
}

test liberty-unknown-group {a group kind the writer does not know fails} -body {
    write_variant dfxtp_2 group {flop {IQ IQ_N} clocked_on CLK next_state D}
} -returnCodes error -match glob -result {*group 'flop' is not one the writer knows*}

test liberty-group-missing-attribute {an ff without next_state fails} -body {
    write_variant dfxtp_2 group {ff {IQ IQ_N} clocked_on CLK}
} -returnCodes error -match glob -result {*group ff has no next_state}

test liberty-group-unknown-attribute {a misspelt group attribute fails} -body {
    write_variant dfrtp_4 group {ff {IQ IQ_N} clocked_on CLK next_state D clr !RESET_B}
} -returnCodes error -match glob -result {*group ff has 'clr'*}

test liberty-group-odd {a group whose attributes are not in pairs fails} -body {
    write_variant dlxtp_1 group {latch {IQ IQ_N} enable GATE data_in}
} -returnCodes error -match glob -result {*is not a name, its arguments and attribute pairs}

test liberty-group-arguments {a statetable with one argument fails} -body {
    write_variant dlclkp_2 group {statetable {{CLK GATE}} table {L L : - : L}}
} -returnCodes error -match glob -result {*group statetable has arguments*not two}

test liberty-unknown-pin-attribute {a pin attribute the writer does not know fails} -body {
    write_variant dfxtp_2 pins {CLK {direction input clock true} D {direction input nextstate data} Q {direction output function IQ}}
} -returnCodes error -match glob -result {*pin D: 'nextstate' is not a pin attribute*}

test liberty-pin-direction {a pin without a direction fails} -body {
    write_variant dfxtp_2 pins {CLK {direction input clock true} D {clock false} Q {direction output function IQ}}
} -returnCodes error -match glob -result {*pin D: direction must be input, output or internal}

test liberty-unknown-cell-attribute {a cell attribute the writer does not know fails} -body {
    write_variant dlclkp_2 attributes {clock_gating_cell latch_posedge}
} -returnCodes error -match glob -result {*cell attribute 'clock_gating_cell' is not one the writer knows*}

test liberty-test-cell-pin {a signal_type on a pin the cell lacks fails} -body {
    write_variant sdfxtp_1 test_cell {group {ff {IQ IQ_N} clocked_on CLK next_state D} signal_type {SI test_scan_in}}
} -returnCodes error -match glob -result {*signal_type names 'SI', which is not a pin of the cell}

test liberty-test-cell-type {a signal_type Liberty does not have fails} -body {
    write_variant sdfxtp_1 test_cell {group {ff {IQ IQ_N} clocked_on CLK next_state D} signal_type {SCD scan_in}}
} -returnCodes error -match glob -result {*signal_type of SCD is 'scan_in'*}

test liberty-test-cell-group {a test_cell without a group fails} -body {
    write_variant sdfxtp_1 test_cell {signal_type {SCD test_scan_in}}
} -returnCodes error -match glob -result {*test_cell has no group}

# GARBLED RESULTS
proc write_data {from part key value} {
    set full [whetau::cells::full $from]
    set data [dict get $::sample $full]
    if {$value eq "-unset"} {
        dict unset data $part {*}$key
    } else {
        dict set data $part {*}$key $value
    }
    whetau::liberty::text whetau_sample $::header [dict create $full $data] test
}

test liberty-delay-half-edge {a cell_rise without its rise_transition fails} -body {
    write_data dfrtp_4 delays [list {Q CLK rising_edge} rise_transition] -unset
} -returnCodes error -match glob -result {*delays 'Q CLK rising_edge': cell_rise and rise_transition must come together}

test liberty-delay-transition-alone {a fall_transition without its cell_fall fails} -body {
    write_data dfrtp_4 delays [list {Q RESET_B clear} cell_fall] -unset
} -returnCodes error -match glob -result {*cell_fall and fall_transition must come together}

test liberty-delay-empty {a delay arc with no table fails} -body {
    write_data dlclkp_2 delays {{GCLK CLK combinational}} [delay_data GCLK CLK combinational positive_unate 0.29 1e-10 {}]
} -returnCodes error -match glob -result {*delays 'GCLK CLK combinational': no delay table}

test liberty-delay-sense {a delay arc without timing_sense fails} -body {
    write_data dlclkp_2 delays [list {GCLK CLK combinational} arc] {pin GCLK related CLK timing_type combinational}
} -returnCodes error -match glob -result {*the arc's timing_sense is not one of*}

test liberty-delay-sense-garbled {a timing_sense Liberty does not have fails} -body {
    write_data dlclkp_2 delays [list {GCLK CLK combinational} arc timing_sense] positive
} -returnCodes error -match glob -result {*the arc's timing_sense is not one of*}

test liberty-constraint-edge {a constraint without its fall_constraint fails} -body {
    write_data dlxtp_1 constraints [list {D GATE hold_falling} fall_constraint] -unset
} -returnCodes error -match glob -result {*constraints 'D GATE hold_falling': no fall_constraint table}

test liberty-capacitance-output {a capacitance on an output pin fails} -body {
    write_data dfxtp_2 capacitance Q {rise_capacitance 1e-15 fall_capacitance 1e-15}
} -returnCodes error -match glob -result {*capacitance: Q is not an input pin of the cell}

test liberty-delay-unknown-pin {a delay arc on a pin the cell lacks fails} -body {
    write_data dfxtp_2 delays {{Q_N CLK rising_edge}} [delay_data Q_N CLK rising_edge non_unate 0.3 3e-10]
} -returnCodes error -match glob -result {*delays 'Q_N CLK rising_edge': Q_N is not a pin of the cell}

test liberty-constraint-on-output {a constraint on an output pin fails} -body {
    write_data dfxtp_2 constraints {{Q CLK setup_rising}} [constraint_data Q CLK setup_rising 1e-10]
} -returnCodes error -match glob -result {*constraints 'Q CLK setup_rising': Q is not an input}

test liberty-constraint-type {a constraint timing_type Liberty does not have fails} -body {
    write_data dlxtp_1 constraints {{D GATE setup_fall}} [constraint_data D GATE setup_fall 1e-10]
} -returnCodes error -match glob -result {*timing_type setup_fall is not one of*}

test liberty-delay-type {a delay timing_type that is a constraint type fails} -body {
    write_data dfxtp_2 delays {{Q CLK setup_rising}} [delay_data Q CLK setup_rising non_unate 0.3 3e-10]
} -returnCodes error -match glob -result {*timing_type setup_rising is not one of rising_edge*}

test liberty-capacitance-garbled {a capacitance that is not a number fails} -body {
    write_data dfxtp_2 capacitance D {rise_capacitance 1.7e-15 fall_capacitance -}
} -returnCodes error -match glob -result {*capacitance of D: no fall_capacitance number}

test liberty-largest-load {a largest load that is not a number fails} -body {
    write_data dfxtp_2 delays [list {Q CLK rising_edge} index_2] {0.0005 big}
} -returnCodes error -match glob -result {*the largest load is 'big', not a number}

dict unset whetau::cells::table variant_cell

cleanupTests
