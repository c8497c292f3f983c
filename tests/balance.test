source [file join [file dirname [info script]] common.tcl]

set cases [file join [file dirname [info script]] cases]
set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80
set context [whetau::characterise::default_context $cell $corner]

# figures of a job that closed its bracket, for the result checks
set good {balance -4.1085100173950227e-11 pass_end -4.1085147857666044e-11 fail_end -4.1085052490234403e-11
    tau_efold 7.2062e-11 t1 4.7325e-10 t2 5.4531e-10 steps 26 bracket_ok 1 store_ok 1 resolved 1 closed 1
    pair_ok 1 efold 1}

# STIMULUS
test balance-stimulus-levels {each data edge and side stores the value that lets Q move} -body {
    set out {}
    foreach edge {rise fall} {
        foreach side {early late} {
            set stimulus [whetau::balance::stimulus dfxtp_2 $edge $side]
            lappend out [list $edge $side {*}[lmap name {DSTORE DFROM DTO QSTORE QOLD QNEW} {dict get $stimulus $name}]]
        }
    }
    set out
} -result {{rise early 0 0 1 0 0 1} {rise late 1 0 1 1 0 1} {fall early 1 1 0 1 1 0} {fall late 0 1 0 0 1 0}}

test balance-side-levels {the other inputs of a flop hold the side levels of its setup arc} -body {
    set stimulus [whetau::balance::stimulus sdfxtp_1 rise early]
    whetau::balance::sources sky130_fd_sc_hd__sdfxtp_1 $stimulus 1.8
} -result "vclk clk 0 pwl(0 0 1n 0)\nvdata d 0 pwl(0 0 1n 0)\nvscd scd 0 0.0\nvsce sce 0 0.0"

# Each flop's master deck holds its other inputs at the levels of its D arc's side state, and the
# dfxtp_2 deck has no source beyond CLK and D.
test balance-side-decks {the master decks hold RESET_B high, SCE and SCD low and DE high} -body {
    set out {}
    foreach flop {dfxtp_2 dfrtp_4 sdfxtp_1 edfxtp_1} {
        set full [whetau::cells::full $flop]
        set deck [whetau::balance::deck $full $corner [whetau::characterise::default_context $full $corner] master fall late]
        lappend out $flop [regexp -all -inline -line {^v(?!pwr|gnd|clk |data )\S+ \S+ 0 \S+$} $deck]
    }
    set out
} -result {dfxtp_2 {} dfrtp_4 {{vreset_b reset_b 0 1.8}} sdfxtp_1 {{vscd scd 0 0.0} {vsce sce 0 0.0}} edfxtp_1 {{vde de 0 1.8}}}

# a copy of the flop's table entry whose D arc has the given side states
proc with_sides {flop sides} {
    set full [whetau::cells::full $flop]
    set entry [whetau::cells::get $full]
    set constraints [dict get $entry constraints]
    lset constraints 0 [dict replace [lindex $constraints 0] sides $sides]
    whetau::cells::define $full [dict replace $entry constraints $constraints]
}

foreach {name flop sides message} {
    clear dfrtp_4 {{RESET_B 0}}
        {tau balance: the side state of sky130_fd_sc_hd__dfrtp_4 holds it in clear or preset}
    enable-low edfxtp_1 {{DE 0}}
        {tau balance: sky130_fd_sc_hd__edfxtp_1 does not store D=0 whatever its state}
    scan-enabled sdfxtp_1 {{SCE 1 SCD 0}}
        {tau balance: Q of sky130_fd_sc_hd__sdfxtp_1 is the same whichever value D gives}
    level-missing sdfxtp_1 {{SCE 0}}
        {cell table: the D side state of sky130_fd_sc_hd__sdfxtp_1 gives no level for SCD}
    no-side-state dfrtp_4 {}
        {cell table: the D side state of sky130_fd_sc_hd__dfrtp_4 gives no level for RESET_B}
    level-garbled dfrtp_4 {{RESET_B high}}
        {cell table: the D side state of sky130_fd_sc_hd__dfrtp_4: RESET_B has level 'high', not 0 or 1}
    clock-level edfxtp_1 {{DE 1 CLK 0}}
        {cell table: the D side state of sky130_fd_sc_hd__edfxtp_1: CLK is not another input of the cell}
} {
    test balance-side-refused-$name "a flop whose side state is $sides has no master stimulus and fails" -setup {
        set saved $whetau::cells::table
        with_sides $flop $sides
    } -body {
        whetau::balance::stimulus $flop rise early
    } -cleanup {
        set whetau::cells::table $saved
    } -returnCodes error -result $message
}

test balance-bad-edge {a data edge other than rise or fall fails} -body {
    whetau::balance::stimulus dfxtp_2 up early
} -returnCodes error -result {tau balance: data edge 'up' is not rise or fall}

test balance-bad-side {a side other than early or late fails} -body {
    whetau::balance::stimulus dfxtp_2 rise middle
} -returnCodes error -result {tau balance: side 'middle' is not early or late}

test balance-latch-refused {a latch has no master stimulus and fails} -body {
    whetau::balance::stimulus dlxtp_1 rise early
} -returnCodes error -result {tau balance: sky130_fd_sc_hd__dlxtp_1 is not a flop, and only a flop's master loop has its stimulus}

# LOOP NETS
test balance-loop-nets {the master nets of dfxtp_2 are found in its extracted netlist} -body {
    whetau::balance::loop_nets dfxtp_2 master [dict get $context netlist]
} -result {a_466_413# a_634_159#}

test balance-net-missing {a loop net that is not in the netlist fails by name} -setup {
    set saved $whetau::cells::table
    whetau::cells::define $cell [dict replace [whetau::cells::get $cell] loops {master {a_466_413# a_999_999#}}]
} -body {
    whetau::balance::job $cell $corner $context master rise early
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -match glob -result {loop master of sky130_fd_sc_hd__dfxtp_2: net a_999_999# is not in the subcircuit of */sky130_fd_sc_hd__dfxtp_2.spice}

test balance-nets-swapped {a loop whose nets are given in the wrong order fails before any run} -setup {
    set saved $whetau::cells::table
    whetau::cells::define $cell [dict replace [whetau::cells::get $cell] loops {master {a_634_159# a_466_413#} slave {a_891_413# a_1059_315#}}]
} -body {
    whetau::balance::job $cell $corner $context master rise early
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -match glob -result {loop master of sky130_fd_sc_hd__dfxtp_2: the second net a_466_413# is not driven by * so it is not the forward inverter*s output, and the two nets may be swapped}

test balance-netlist-truncated {a netlist whose subcircuit has no .ends fails} -body {
    whetau::balance::loop_nets dfxtp_2 master [file join $cases balance-truncated.spice]
} -returnCodes error -match glob -result {netlist */balance-truncated.spice has no complete subcircuit sky130_fd_sc_hd__dfxtp_2}

test balance-no-loops {a cell with no loops entry fails} -setup {
    set saved $whetau::cells::table
    whetau::cells::define $cell [dict remove [whetau::cells::get $cell] loops]
} -body {
    whetau::balance::job $cell $corner $context master rise early
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -result {cell table: sky130_fd_sc_hd__dfxtp_2 has no loops entry}

test balance-loop-lacking {a loop name the cell lacks fails with the loops it has} -body {
    whetau::balance::job $cell $corner $context latch rise early
} -returnCodes error -result {cell table: sky130_fd_sc_hd__dfxtp_2 has no loop 'latch' (loops: master, slave)}

test balance-slave-refused {the slave loop has no stimulus yet and fails} -body {
    whetau::balance::job $cell $corner $context slave rise early
} -returnCodes error -result {tau balance: loop slave of sky130_fd_sc_hd__dfxtp_2 has no stimulus yet, since the capture edge resolves in the master}

# DECK
test balance-deck-literals {every time the deck takes from Tcl is a 17-digit literal} -body {
    set deck [whetau::balance::deck $cell $corner $context master rise early -bracket {-2e-11 5e-11}]
    set out {}
    foreach name {tmax ready settle resolution spread lo hi} {
        if {![regexp -line "^let $name = (\\S+)\$" $deck -> value] || ![regexp {^-?[0-9]\.[0-9]{16}e[-+][0-9]+$} $value]} {
            lappend out $name
        }
    }
    set out
} -result {}

test balance-bracket-garbled {a bracket that is not two numbers, early first, fails} -body {
    set out {}
    foreach bracket {{-2e-11} {5e-11 -2e-11} {x 5e-11}} {
        lappend out [catch {whetau::balance::deck $cell $corner $context master rise early -bracket $bracket}]
    }
    set out
} -result {1 1 1}

# RESULT
test balance-result {a closed search gives its balance, ends, e-fold and transients} -body {
    set result [whetau::balance::result $good]
    list [dict get $result balance] [dict get $result steps] [expr {[dict get $result fail_end] - [dict get $result pass_end] < 1e-16}]
} -result {-4.1085100173950227e-11 26 1}

foreach {name value message} {
    bracket_ok 0 {*the bracket does not hold*}
    store_ok 0 {*did not hold the stored value*}
    resolved 0 {*undecided at its end*}
    pair_ok 0 {*e-fold pair*}
    efold 0 {*did not rise through both e-fold levels*}
    closed 0 {*did not close below 1e-16 s*}
} {
    test balance-result-$name "a job with $name $value fails" -body {
        whetau::balance::result [dict replace $good $name $value]
    } -returnCodes error -match glob -result $message
}

test balance-width-inside {bracket ends 0.99e-16 s apart are accepted} -body {
    set figures [dict replace $good pass_end -4.1085e-11 fail_end [expr {-4.1085e-11 + 0.99e-16}] balance -4.1085e-11]
    dict get [whetau::balance::result $figures] pass_end
} -result -4.1085e-11

test balance-width-past {bracket ends 1.01e-16 s apart fail} -body {
    set figures [dict replace $good pass_end -4.1085e-11 fail_end [expr {-4.1085e-11 + 1.01e-16}] balance -4.1085e-11]
    whetau::balance::result $figures
} -returnCodes error -match glob -result {*did not close below 1e-16 s (its ends are 1.01e-16 s apart)}

test balance-ends-swapped {ends in the wrong order fail} -body {
    whetau::balance::result [dict replace $good pass_end [dict get $good fail_end] fail_end [dict get $good pass_end]]
} -returnCodes error -match glob -result {*did not close*}

test balance-outside {a balance outside its bracket fails} -body {
    whetau::balance::result [dict replace $good balance -4.2e-11]
} -returnCodes error -match glob -result {*lies outside its bracket}

test balance-figure-missing {a missing figure fails by name} -body {
    whetau::balance::result [dict remove $good t2] "tau balance job"
} -returnCodes error -result {tau balance job: figure t2 missing}

test balance-figure-garbled {a figure that is not a number fails by name} -body {
    whetau::balance::result [dict replace $good tau_efold 7.2e-11ps]
} -returnCodes error -result {tau balance: figure tau_efold is '7.2e-11ps', not a number}

# STEP CHECK
set limit $whetau::balance::step_limit

test balance-step-inside {tau_efold 0.1% inside the limit of the finer run is accepted} -body {
    whetau::balance::step_ok [expr {7e-11 * (1 + $limit - 0.001)}] 7e-11
} -result 1

test balance-step-past {tau_efold 0.1% past the limit of the finer run is not accepted} -body {
    list [whetau::balance::step_ok [expr {7e-11 * (1 + $limit + 0.001)}] 7e-11] \
        [whetau::balance::step_ok [expr {7e-11 * (1 - $limit - 0.001)}] 7e-11]
} -result {0 0}

test balance-step-garbled {a step check on a missing or non-positive value fails} -body {
    list [catch {whetau::balance::step_shift {} 7e-11}] [catch {whetau::balance::step_shift 7e-11 0}]
} -result {1 1}

# RUNS
# One real job of the dfxtp_2 master, a bracket whose two ends both keep the old value, a job
# whose settling time is too short for Q to move, and the first job of the read-back pair.
proc readback {lo hi} {
    set deck [string map [list @LO@ [whetau::literal $lo] @HI@ [whetau::literal $hi] @STIMULUS@ [whetau::deck::fragment tau_stimulus]] \
        [whetau::read_file [file join $::cases balance-readback.sp]]]
    dict create id [list readback $lo] deck $deck figures {balance edge rounded} may_fail {}
}

set base -4.1085100173950227e-11
set short $context
dict set short settle 5e-11
set jobs [list [whetau::balance::job $cell $corner $context master rise early] \
    [dict replace [whetau::balance::job $cell $corner $context master rise early -bracket {-2e-11 5e-11}] id late-bracket] \
    [dict replace [whetau::balance::job $cell $corner $short master rise early] id short-settle] \
    [readback [expr {$base - 1e-17}] [expr {$base + 1e-17}]]]
set runs [whetau::pool::run $jobs -jobs 4 -label balance]

proc figures_of {id} {
    set result [dict get $::runs $id]
    if {[dict get $result status] ne "ok"} {
        error "job $id failed: [dict get $result message]"
    }
    return [dict get $result figures]
}

set real [dict get [lindex $jobs 0] id]

test balance-run {dfxtp_2 master, data rising, early side: a closed bracket and a plausible tau_efold} -body {
    set result [whetau::balance::result [figures_of $real] $real]
    set width [expr {[dict get $result fail_end] - [dict get $result pass_end]}]
    list [expr {$width > 0 && $width < 1e-16}] \
        [expr {[dict get $result balance] > -3.5e-10 && [dict get $result balance] < 5e-11}] \
        [expr {[dict get $result tau_efold] > 2e-11 && [dict get $result tau_efold] < 2e-10}] \
        [expr {[dict get $result t1] > 0 && [dict get $result t2] > [dict get $result t1]}] \
        [dict get $result steps]
} -result {1 1 1 1 26}

test balance-bracket-fails {a starting bracket whose early end keeps the old value fails the job} -body {
    whetau::balance::result [figures_of late-bracket] late-bracket
} -returnCodes error -result {late-bracket: the bracket does not hold (its early end must capture the new value and its late end keep the old)}

test balance-undecided {a run whose settling time is too short for Q to move fails the job} -body {
    list [expr {int([dict get [figures_of short-settle] steps])}] [catch {whetau::balance::result [figures_of short-settle]} message] $message
} -result {3 1 {tau balance: a run left the loop or Q undecided at its end, after two doublings of the settling time}}

# READ BACK
# The bracket ends of the real job start a second job, which runs both ends again and must find
# them different. ngspice reads a 17-digit literal to within about one unit in the last place
# (6e-27 s here), so the balance is compared to 1e-22 s. The read-back deck's balance, written
# back 1e-17 s later, must move both the printed balance and the data edge's time by 1e-17 s,
# which six digits cannot show.
set first [whetau::balance::result [figures_of $real] $real]
set moved [expr {[dict get [figures_of [list readback [expr {$base - 1e-17}]]] balance] + 1e-17}]
set again [list [dict replace [whetau::balance::job $cell $corner $context master rise early \
    -bracket [list [dict get $first pass_end] [dict get $first fail_end]]] id ends-again] \
    [readback $moved $moved]]
set reruns [whetau::pool::run $again -jobs 2 -label balance]

test balance-ends-again {the bracket ends read back capture and keep in a new job, with the same balance and e-fold} -body {
    set result [dict get $reruns ends-again]
    if {[dict get $result status] ne "ok"} {
        error "job failed: [dict get $result message]"
    }
    set second [whetau::balance::result [dict get $result figures] ends-again]
    list [expr {abs([dict get $second balance] - [dict get $first balance]) < 1e-22}] \
        [expr {abs([dict get $second tau_efold] / [dict get $first tau_efold] - 1) < 0.001}] [dict get $second steps]
} -result {1 1 4}

test balance-readback {a balance read back and written into the next job resolves 1e-17 s} -body {
    set one [figures_of [list readback [expr {$base - 1e-17}]]]
    set result [dict get $reruns [list readback $moved]]
    if {[dict get $result status] ne "ok"} {
        error "job failed: [dict get $result message]"
    }
    set two [dict get $result figures]
    list [expr {abs([dict get $two balance] - [dict get $one balance] - 1e-17) < 1e-21}] \
        [expr {abs([dict get $two edge] - [dict get $one edge] - 1e-17) < 1e-21}] \
        [expr {[dict get $two rounded] == [dict get $one rounded]}]
} -result {1 1 1}

cleanupTests
