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

cleanupTests
