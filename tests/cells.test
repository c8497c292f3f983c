source [file join [file dirname [info script]] common.tcl]

whetau::cells::load
set entry [whetau::cells::get dfxtp_2]

proc define {body} {
    try {
        whetau::cells::define test_cell $body
    } finally {
        dict unset whetau::cells::table test_cell
    }
}

test cells-required-keys {the required keys are the keys the steps and the writer read} -body {
    set whetau::cells::required
} -result {ports supplies group pins output constraints delays capacitance}

test cells-entry-complete {the dfxtp_2 entry with only required and loop keys is taken} -body {
    define $entry
} -result {}

test cells-missing-key {an entry without group fails} -body {
    define [dict remove $entry group]
} -returnCodes error -result {cell table: test_cell has no 'group'}

test cells-unread-key {an entry with a key nothing reads fails} -body {
    define [dict merge $entry {ff {IQ IQ_N}}]
} -returnCodes error -match glob -result {cell table: test_cell has 'ff', which nothing reads *}

test cells-garbled {an entry that is not a dict fails} -body {
    define {ports {CLK D} supplies}
} -returnCodes error -result {cell table: the entry of test_cell is not a dict}

# LIBERTY FUNCTIONS
proc truth {text names} {
    set out {}
    for {set code 0} {$code < (1 << [llength $names])} {incr code} {
        set levels {}
        set i 0
        foreach name $names {
            dict set levels $name [expr {($code >> $i) & 1}]
            incr i
        }
        lappend out [whetau::cells::evaluate $text $levels]
    }
    return [join $out ""]
}

test evaluate-scan-mux {the scan flop's next_state selects D with SCE low and SCD with SCE high} -body {
    truth {(D&!SCE) | (SCD&SCE)} {D SCD SCE}
} -result 01010011

test evaluate-enable {the enable flop's next_state holds IQ with DE low} -body {
    truth {(D&DE) | (IQ&!DE)} {D DE IQ}
} -result 00011101

test evaluate-forms {Liberty's other spellings: postfix not, * and + and a space for and, xor} -body {
    list [truth {A' + B} {A B}] [truth {A*B} {A B}] [truth {A B} {A B}] [truth {A^B} {A B}] [truth {!(A|B)} {A B}]
} -result {1011 0001 0001 0110 1000}

test evaluate-precedence {and binds tighter than or, and not tighter than and} -body {
    truth {A | B & !C} {A B C}
} -result 01110101

test evaluate-unknown {a name without a level fails} -body {
    whetau::cells::evaluate {D & SE} {D 1}
} -returnCodes error -result {function 'D & SE': no level for 'SE'}

test evaluate-unclosed {an unclosed parenthesis fails} -body {
    whetau::cells::evaluate {(D & E} {D 1 E 1}
} -returnCodes error -result {function '(D & E': a '(' is not closed}

test evaluate-garbled {a stray character fails} -body {
    whetau::cells::evaluate {D # E} {D 1 E 1}
} -returnCodes error -result {function 'D # E': unexpected '#'}

test evaluate-short {an expression that ends on an operator fails} -body {
    whetau::cells::evaluate {D &} {D 1}
} -returnCodes error -result {function 'D &' ends early}

test evaluate-bad-level {a level that is not 0 or 1 fails} -body {
    whetau::cells::evaluate {D} {D 2}
} -returnCodes error -result {function 'D': level of D is '2', not 0 or 1}

# CELL BEHAVIOUR
test cells-after-clear {dfrtp_4 takes D unless RESET_B is low} -body {
    list [whetau::cells::after dfrtp_4 {D 1 RESET_B 1} 0] [whetau::cells::after dfrtp_4 {D 1 RESET_B 0} 1]
} -result {1 0}

test cells-kind-bad {a group that is not ff, latch or statetable fails} -body {
    whetau::cells::define test_cell [dict replace $entry group {bank {IQ IQ_N}}]
    try {
        whetau::cells::kind test_cell
    } finally {
        dict unset whetau::cells::table test_cell
    }
} -returnCodes error -result {cell table: test_cell has group 'bank', not ff, latch or statetable}

test cells-clock-gate-enable {a clock gate without its enable pin fails} -body {
    set gate [whetau::cells::get dlclkp_2]
    dict set gate pins GATE {direction input}
    whetau::cells::define test_cell $gate
    try {
        whetau::cells::enable_pin test_cell
    } finally {
        dict unset whetau::cells::table test_cell
    }
} -returnCodes error -result {cell table: test_cell needs exactly one clock_gate_enable_pin, has 0}

test cells-all-six {the table holds the six cells} -body {
    llength [whetau::cells::names]
} -result 6

# CONSTRAINT TABLES
test cells-constraint-keys {keys by entry, then type, rise before fall, for a short or a full name} -body {
    list [whetau::cells::constraint_keys dfxtp_2] [lrange [whetau::cells::constraint_keys sky130_fd_sc_hd__sdfxtp_1] 3 5]
} -result {{{D CLK setup_rising rise_constraint} {D CLK setup_rising fall_constraint} {D CLK hold_rising rise_constraint} {D CLK hold_rising fall_constraint}} {{D CLK hold_rising fall_constraint} {SCD CLK setup_rising rise_constraint} {SCD CLK setup_rising fall_constraint}}}

test cells-constraint-entry {each key comes with its own entry} -body {
    set tables [whetau::cells::constraint_tables edfxtp_1]
    list [dict size $tables] [dict get $tables {D CLK hold_rising fall_constraint} sides] \
        [llength [dict get $tables {DE CLK setup_rising rise_constraint} sides]]
} -result {8 {{DE 1}} 2}

test cells-constraint-twice {an arc listed twice fails naming its table} -body {
    set constraints [dict get $entry constraints]
    whetau::cells::define test_cell [dict replace $entry constraints [concat $constraints $constraints]]
    try {
        whetau::cells::constraint_keys test_cell
    } finally {
        dict unset whetau::cells::table test_cell
    }
} -returnCodes error -result {cell table: test_cell gives the constraint table 'D CLK setup_rising rise_constraint' twice}

test cells-constraint-unknown {an unknown cell fails} -body {
    whetau::cells::constraint_keys nokit_1
} -returnCodes error -match glob -result {unknown cell 'nokit_1'*}

# STORAGE LOOPS
# a copy of a cell's entry as test_cell, with some keys replaced, for the duration of a script
proc with_cell {from changes script} {
    set body [whetau::cells::get $from]
    foreach {key value} $changes {
        dict set body {*}$key $value
    }
    whetau::cells::define test_cell $body
    try {
        uplevel 1 $script
    } finally {
        dict unset whetau::cells::table test_cell
    }
}

test loops-phases {each loop of the committed table resolves in the phase of its group} -body {
    lmap cell [whetau::cells::names] {whetau::cells::loop_phases $cell}
} -result {{master {pin CLK level 1 edge rise} slave {pin CLK level 0 edge fall}} {master {pin CLK level 1 edge rise} slave {pin CLK level 0 edge fall}} {master {pin CLK level 1 edge rise} slave {pin CLK level 0 edge fall}} {master {pin CLK level 1 edge rise} slave {pin CLK level 0 edge fall}} {latch {pin GATE level 0 edge fall}} {enable {pin CLK level 1 edge rise}}}

test loops-inverted-clock {a flop on !CLK resolves its master while CLK is low, a latch on GATE' while GATE is high} -body {
    list [with_cell dfxtp_2 {group {ff {IQ IQ_N} clocked_on !CLK next_state D}} {whetau::cells::loop_phases test_cell}] \
        [with_cell dlxtp_1 {group {latch {IQ IQ_N} enable GATE' data_in D}} {whetau::cells::loop_phases test_cell}]
} -result {{master {pin CLK level 0 edge fall} slave {pin CLK level 1 edge rise}} {latch {pin GATE level 1 edge rise}}}

test loops-clock-gate-negedge {a clock gate whose statetable holds while CLK is low closes on CLK falling} -body {
    with_cell dlclkp_2 {attributes {clock_gating_integrated_cell latch_negedge}
            group {statetable {{CLK GATE} M0} table {H L : - : L, H H : - : H, L - : - : N}}} {
        whetau::cells::loop_phase test_cell enable
    }
} -result {pin CLK level 0 edge fall}

test loops-committed {every cell of the committed table passes the loop check} -body {
    lmap cell [whetau::cells::names] {whetau::cells::check_loops $cell}
} -result {{} {} {} {} {} {}}

test loops-none {a cell without loops passes, since the key is optional} -body {
    whetau::cells::define test_cell [dict remove $entry loops]
    try {
        whetau::cells::check_loops test_cell
    } finally {
        dict unset whetau::cells::table test_cell
    }
} -result {}

test loops-latch-named-master {a latch carrying a master loop fails, naming the phase of its group} -body {
    with_cell dlxtp_1 {loops {master {a_560_47# a_713_21#}}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: test_cell has loop 'master', but its latch group resolves latch while GATE is low after its falling edge}

test loops-flop-named-latch {a flop carrying a latch loop fails, naming both phases of its group} -body {
    with_cell dfxtp_2 {loops {master {a_466_413# a_634_159#} latch {a_891_413# a_1059_315#}}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: test_cell has loop 'latch', but its ff group resolves master while CLK is high after its rising edge and slave while CLK is low after its falling edge}

test loops-gate-named-latch {a clock gate carrying the latch's loop, which resolves on GATE falling, fails} -body {
    with_cell dlclkp_2 {loops {latch {a_477_413# a_643_307#}}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: test_cell has loop 'latch', but its statetable group resolves enable while CLK is high after its rising edge}

test loops-gate-edge-disagrees {a clock gate marked latch_negedge whose statetable holds while CLK is high fails} -body {
    with_cell dlclkp_2 {attributes {clock_gating_integrated_cell latch_negedge}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: test_cell is latch_negedge, but its statetable holds while CLK is high}

test loops-gate-not-latch {a clock gate that is not latch based fails} -body {
    with_cell dlclkp_2 {attributes {clock_gating_integrated_cell none_posedge}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: test_cell is a clock_gating_integrated_cell 'none_posedge', not latch_posedge or latch_negedge}

test loops-gate-holds-both {a statetable that holds at both clock levels fails} -body {
    with_cell dlclkp_2 {group {statetable {{CLK GATE} M0} table {L - : - : N, H - : - : N}}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: the statetable of test_cell does not hold at one level of CLK and pass at the other}

test loops-gate-row-garbled {a statetable row without its three fields fails} -body {
    with_cell dlclkp_2 {group {statetable {{CLK GATE} M0} table {L L : L, H - : - : N}}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: statetable row 'L L : L' of test_cell is not inputs : state : next}

test loops-gate-clock-dont-care {a statetable row that leaves the clock open fails} -body {
    with_cell dlclkp_2 {group {statetable {{CLK GATE} M0} table {- L : - : L, H - : - : N}}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: statetable row '- L : - : L' of test_cell leaves CLK at '-', not L or H}

test loops-gate-no-clock-pin {a clock gate without its clock_gate_clock_pin fails} -body {
    with_cell dlclkp_2 {{pins CLK} {direction input clock true}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: test_cell needs exactly one clock_gate_clock_pin, has 0}

test loops-clock-expression {a flop clocked on an expression fails} -body {
    with_cell dfxtp_2 {group {ff {IQ IQ_N} clocked_on {CLK & D} next_state D}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: clocked_on of test_cell is 'CLK & D', not a single pin}

test loops-clock-not-input {a flop clocked on its output fails} -body {
    with_cell dfxtp_2 {group {ff {IQ IQ_N} clocked_on Q next_state D}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: clocked_on of test_cell names Q, which is not an input of the cell}

test loops-one-net {a loop with one net fails} -body {
    with_cell dfxtp_2 {{loops slave} a_891_413#} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: loop slave of test_cell names 'a_891_413#', not two different nets}

test loops-same-net {a loop naming one net twice fails} -body {
    with_cell dfxtp_2 {{loops slave} {a_891_413# a_891_413#}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: loop slave of test_cell names 'a_891_413# a_891_413#', not two different nets}

test loops-garbled {loops that are not names and net pairs fail} -body {
    with_cell dfxtp_2 {loops {master}} {whetau::cells::check_loops test_cell}
} -returnCodes error -result {cell table: the loops of test_cell are not a list of names and net pairs}

# A table whose loops fail is not taken, and the committed table loads again after it.
test loops-load-refused {loading a table with a mismatched loop fails, and the committed table loads after it} -body {
    set body [dict replace [whetau::cells::get dlxtp_1] loops {slave {a_560_47# a_713_21#}}]
    set path [makeFile [list whetau::cells::define sky130_fd_sc_hd__dlxtp_1 $body] mismatched.tcl]
    set failed [catch {whetau::cells::load $path} message]
    list $failed $message [dict size $whetau::cells::table] [llength [whetau::cells::names]]
} -cleanup {
    whetau::cells::load
} -result {1 {cell table: sky130_fd_sc_hd__dlxtp_1 has loop 'slave', but its latch group resolves latch while GATE is low after its falling edge} 0 6}

# LOOP NETS IN THE NETLIST
set netlists [file join [configure -tmpdir] netlists]

test nets-committed {the loop nets of the six cells are in order in their extracted netlists} -body {
    lmap cell [whetau::cells::names] {
        whetau::cells::check_loop_nets $cell [whetau::netlist::build $cell -outdir $netlists]
    }
} -result {{} {} {} {} {} {}}

# the committed entry of a real cell with its loop nets replaced, against its extracted netlist
proc nets_of {cell loop nets} {
    set full [whetau::cells::full $cell]
    set saved [whetau::cells::get $full]
    whetau::cells::define $full [dict replace $saved loops [list $loop $nets]]
    try {
        whetau::cells::check_loop_nets $full [file join $::netlists $full.spice]
    } finally {
        whetau::cells::define $full $saved
    }
}

test nets-latch-swapped {the latch with its two loop nets swapped fails} -body {
    nets_of dlxtp_1 latch {a_713_21# a_560_47#}
} -returnCodes error -result {loop latch of sky130_fd_sc_hd__dlxtp_1: the first net a_713_21# is on no channel switched by GATE or its copies (a_27_47#, a_193_47#), so it is not the node the clocked input drives, and the two nets may be swapped}

test nets-gate-swapped {the clock gate with its two loop nets swapped fails} -body {
    nets_of dlclkp_2 enable {a_643_307# a_477_413#}
} -returnCodes error -result {loop enable of sky130_fd_sc_hd__dlclkp_2: the first net a_643_307# is on no channel switched by CLK or its copies (a_27_47#, a_193_47#), so it is not the node the clocked input drives, and the two nets may be swapped}

test nets-master-swapped {a flop's master with its nets swapped fails on its forward inverter} -body {
    nets_of dfxtp_2 master {a_634_159# a_466_413#}
} -returnCodes error -result {loop master of sky130_fd_sc_hd__dfxtp_2: the second net a_466_413# is not driven by an n and a p device gated by a_634_159#, so it is not the forward inverter's output, and the two nets may be swapped}

test nets-missing {a loop net that is on no device fails} -body {
    nets_of dlxtp_1 latch {a_560_47# a_999_999#}
} -returnCodes error -match glob -result {loop latch of sky130_fd_sc_hd__dlxtp_1: net a_999_999# is on no device of the subcircuit in */sky130_fd_sc_hd__dlxtp_1.spice}

# A latch of five devices: GATE inverted into gate_n, a pass device into stored, and the
# forward inverter from stored to forward. Lines given replace the device of the same name.
proc small_latch {name args} {
    set devices {
        X0 {X0 gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
        X1 {X1 gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15}
        X2 {X2 stored gate_n D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
        X3 {X3 forward stored VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}
        X4 {X4 forward stored VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}
    }
    foreach line $args {
        dict set devices [lindex $line 0] $line
    }
    set text ".subckt test_cell D GATE VGND VNB VPB VPWR Q\n[join [dict values $devices] \n]\n.ends\n"
    return [makeFile $text $name.spice]
}

proc small_check {path} {
    with_cell dlxtp_1 {loops {latch {stored forward}}} {whetau::cells::check_loop_nets test_cell $path}
}

test nets-small-latch {the five-device latch passes} -body {
    small_check [small_latch latch]
} -result {}

test nets-no-pfet {a second net driven only by an n device fails} -body {
    small_check [small_latch no-pfet {X4 forward GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}]
} -returnCodes error -result {loop latch of test_cell: the second net forward is not driven by an n and a p device gated by stored, so it is not the forward inverter's output, and the two nets may be swapped}

test nets-not-clocked {a first net passed by a device on D fails} -body {
    small_check [small_latch unclocked {X2 stored D D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}]
} -returnCodes error -result {loop latch of test_cell: the first net stored is on no channel switched by GATE or its copies (gate_n), so it is not the node the clocked input drives, and the two nets may be swapped}

test nets-half-inverter {a clock copy driven by an n device alone is not a copy} -body {
    small_check [small_latch half {X1 gate_n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15}]
} -returnCodes error -result {loop latch of test_cell: the first net stored is on no channel switched by GATE, so it is not the node the clocked input drives, and the two nets may be swapped}

test nets-not-mosfet {a device that is not a MOSFET fails} -body {
    small_check [small_latch resistor {X4 forward stored VPWR VPB sky130_fd_pr__res_generic_po w=1 l=0.15}]
} -returnCodes error -match glob -result {netlist */resistor.spice: X4 is a sky130_fd_pr__res_generic_po, not a MOSFET}

test nets-short-line {a device line without its model fails} -body {
    small_check [small_latch short {X4 forward stored VPWR w=1 l=0.15}]
} -returnCodes error -match glob -result {netlist */short.spice: device line 'X4 forward stored VPWR w=1 l=0.15' is not NAME D G S B MODEL}

test nets-supply-garbled {a supply that is neither vgnd nor vpwr fails} -body {
    with_cell dlxtp_1 {loops {latch {stored forward}} {supplies VPWR} vdd} {
        whetau::cells::check_loop_nets test_cell [small_latch latch]
    }
} -returnCodes error -result {cell table: supply VPWR of test_cell is 'vdd', not vgnd or vpwr}

test nets-no-subckt {a netlist without the cell fails} -body {
    small_check [makeFile "* empty\n" empty.spice]
} -returnCodes error -match glob -result {netlist */empty.spice holds no .subckt test_cell}

test nets-no-file {a netlist that is not there fails} -body {
    small_check [file join [configure -tmpdir] absent.spice]
} -returnCodes error -match glob -result {*absent.spice*}

test nets-no-loops {a cell without loops fails the netlist check} -body {
    whetau::cells::define test_cell [dict remove $entry loops]
    try {
        whetau::cells::check_loop_nets test_cell [small_latch latch]
    } finally {
        dict unset whetau::cells::table test_cell
    }
} -returnCodes error -result {cell table: test_cell has no loops entry}

file delete -force $netlists

cleanupTests
