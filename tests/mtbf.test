source [file join [file dirname [info script]] common.tcl]

set whetau [file join $::whetau_root bin whetau]
set cases [file join [file dirname [info script]] cases]
set summary [file join $cases tau-dfxtp_2.summary]
set scratch [makeDirectory mtbf]

# exit code and output of bin/whetau mtbf
proc mtbf {arguments} {
    set code [catch {exec [info nameofexecutable] $::whetau mtbf {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code $output]
}

# a scratch copy of the case summary with line NUMBER (from 1) replaced, or appended past the end
proc variant {name number text} {
    set lines [split [string trimright [whetau::read_file $::summary] \n] \n]
    if {$number > [llength $lines]} {
        lappend lines $text
    } else {
        lset lines [expr {$number - 1}] $text
    }
    set path [file join $::scratch $name.summary]
    whetau::write_atomic $path "[join $lines \n]\n"
    return $path
}

# line 2 of the case summary with one substitution
proc row_with {from to} {
    set line [lindex [split [whetau::read_file $::summary] \n] 1]
    if {[string first $from $line] < 0} {
        error "row_with: '$from' is not in line 2"
    }
    return [string map [list $from $to] $line]
}

# a side and a row of made-up figures
proc side {t_n tau T0} {
    dict create balance 0.0 tau_efold $tau tau $tau t_n $t_n T0 $T0 range {1e-15 1e-11} playback 0.01
}
proc row {early late {loop master}} {
    dict merge [whetau::mtbf::figures $early $late] [dict create cell sky130_fd_sc_hd__dfxtp_2 loop $loop edge rise]
}

# WORKED FIGURES
test worked-error-probability {Comparator Metastability Analysis, equation 16: 2.36e-11 errors per sample} -body {
    format %.3g [whetau::mtbf::error_probability 0.05 4 0.04 1.56e-9 65e-12]
} -result 2.36e-11

test worked-entering-rate {metastability lecture, "An example": f_c 1 GHz, T_W 20 ps, f_D 100 MHz enter 2e6 times a second} -body {
    format %.3g [whetau::mtbf::entering_rate 100e6 20e-12 1e9]
} -result 2e+06

test master-slave-form {equation 17 is equation 15 with the gains multiplied and the times added} -body {
    set two [whetau::mtbf::error_probability_master_slave 0.05 4 2 0.04 1.0e-9 0.56e-9 65e-12]
    set one [whetau::mtbf::error_probability 0.05 8 0.04 1.56e-9 65e-12]
    expr {abs($two - $one) <= 1e-12 * $one}
} -result 1

test error-probability-bad {a gain of zero and a word for the time fail by name} -body {
    list [catch {whetau::mtbf::error_probability 0.05 0 0.04 1.56e-9 65e-12} message] $message \
        [catch {whetau::mtbf::entering_rate 100e6 20ps 1e9} message] $message
} -result {1 {error probability: gain must be a positive number, got '0'} 1 {entering rate: T_W must be a positive number, got '20ps'}}

# MTBF
test mtbf-slide {at S = 0 the MTBF is one over the entering rate, and tau later it is e times as long} -body {
    set rate [whetau::mtbf::entering_rate 100e6 20e-12 1e9]
    list [expr {abs([whetau::mtbf::mtbf 40e-12 0 20e-12 1e9 100e6] * $rate - 1.0) < 1e-12}] \
        [format %.6f [expr {[whetau::mtbf::mtbf 40e-12 40e-12 20e-12 1e9 100e6] * $rate}]]
} -result {1 2.718282}

test needed-inverse {the S needed for a target gives that target back, and a target below one entry needs none} -body {
    set target [expr {10 * $whetau::mtbf::year}]
    set settle [whetau::mtbf::needed 40e-12 $target 20e-12 1e9 100e6]
    list [expr {abs([whetau::mtbf::mtbf 40e-12 $settle 20e-12 1e9 100e6] / $target - 1.0) < 1e-9}] \
        [whetau::mtbf::needed 40e-12 1e-7 20e-12 1e9 100e6]
} -result {1 0.0}

test later-t_n-both-orders {the row takes the later t_n, the larger tau and T0 summed, whichever side is later} -body {
    set early_later [whetau::mtbf::figures [side 340e-12 20e-12 10e-12] [side 300e-12 22e-12 12e-12]]
    set late_later [whetau::mtbf::figures [side 300e-12 22e-12 12e-12] [side 340e-12 20e-12 10e-12]]
    list [dict get $early_later t_n] [dict get $late_later t_n] [dict get $early_later tau_fit] [dict get $late_later tau_fit] \
        [dict get $early_later T0] [dict get $late_later T0]
} -result {3.4e-10 3.4e-10 2.2e-11 2.2e-11 2.2e-11 2.2e-11}

# design review finding 14: t_n 300 and 340 ps, tau 20 ps, T0 10 ps a side, deadline 1000 ps
test settle-from-later-t_n {a deadline 1000 ps after CLK leaves S = 660 ps after the later t_n, in both orders} -body {
    set expected [expr {exp(33.0) / (20e-12 * 500e6 * 100e6)}]
    lmap pair {{300e-12 340e-12} {340e-12 300e-12}} {
        lassign $pair early late
        set result [whetau::mtbf::at [row [side $early 20e-12 10e-12] [side $late 20e-12 10e-12]] 660e-12 500e6 100e6 0.5]
        list [format %.2f [expr {[dict get $result ends] * 1e12}]] [expr {abs([dict get $result mtbf] / $expected - 1.0) < 1e-9}]
    }
} -result {{1000.00 1} {1000.00 1}}

test clock-high-phase {a settle that ends just inside CLK high passes, and one just past it fails with the reason} -body {
    set figures [row [side 300e-12 20e-12 10e-12] [side 340e-12 20e-12 10e-12]]
    list [catch {whetau::mtbf::at $figures 659.99e-12 500e6 100e6 0.5}] \
        [catch {whetau::mtbf::at $figures 660.01e-12 500e6 100e6 0.5} message] $message
} -result {0 1 {mtbf: sky130_fd_sc_hd__dfxtp_2 master rise: S 660.01 ps from t_n 340.00 ps ends at 1000.01 ps, past CLK falling (1000.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__dfxtp_2 rise, the loop that resolves after it}}

test slave-phase {with a slave row, settling past CLK falling goes at the slave's tau, up to the next clock edge} -body {
    set master [row [side 300e-12 20e-12 10e-12] [side 340e-12 20e-12 10e-12]]
    set slave [row [side 300e-12 30e-12 10e-12] [side 340e-12 30e-12 10e-12] slave]
    set rate [expr {20e-12 * 500e6 * 100e6}]
    set result [whetau::mtbf::at $master 960e-12 500e6 100e6 0.5 $slave]
    list [expr {abs([dict get $result mtbf] / (exp(660.0 / 20 + 300.0 / 30) / $rate) - 1.0) < 1e-9}] \
        [catch {whetau::mtbf::at $master 1660.01e-12 500e6 100e6 0.5 $slave} message] $message
} -result {1 1 {mtbf: sky130_fd_sc_hd__dfxtp_2 master rise: S 1660.01 ps from t_n 340.00 ps ends at 2000.01 ps, past the next clock edge (2000.00 ps)}}

# CLOCK PHASES
# t_n 500 ps, 500 MHz and duty 0.5 leave 0.5 ns of S in each phase, T_W 20 ps, entering rate 1e6/s
test phases-issue-case {tau 20 ps master and 40 ps slave give 25 + 12.5, and the taus swapped give 12.5 + 25} -body {
    lmap pair {{20e-12 40e-12} {40e-12 20e-12}} {
        lassign $pair master_tau slave_tau
        set master [row [side 500e-12 $master_tau 10e-12] [side 500e-12 $master_tau 10e-12]]
        set slave [row [side 500e-12 $slave_tau 10e-12] [side 500e-12 $slave_tau 10e-12] slave]
        set result [whetau::mtbf::at $master 1000e-12 500e6 100e6 0.5 $slave]
        list [format %.6f [dict get $result high]] [format %.6f [dict get $result low]] \
            [format %.6f [expr {log([dict get $result mtbf] * 1e6)}]]
    }
} -result {{25.000000 12.500000 37.500000} {12.500000 25.000000 37.500000}}

# duty 0.4 puts CLK falling at 800 ps: 300 ps of S in the high phase and 700 ps in the low one
test phases-unequal {with unequal phases, swapping the two taus moves the MTBF by exp(10)} -body {
    lmap pair {{20e-12 40e-12} {40e-12 20e-12}} {
        lassign $pair master_tau slave_tau
        set master [row [side 500e-12 $master_tau 10e-12] [side 500e-12 $master_tau 10e-12]]
        set slave [row [side 500e-12 $slave_tau 10e-12] [side 500e-12 $slave_tau 10e-12] slave]
        set result [whetau::mtbf::at $master 1000e-12 500e6 100e6 0.4 $slave]
        list [format %.6f [dict get $result high]] [format %.6f [dict get $result low]] \
            [format %.6f [expr {log([dict get $result mtbf] * 1e6)}]] [format %.2f [expr {[dict get $result falls] * 1e12}]]
    }
} -result {{15.000000 17.500000 32.500000 800.00} {7.500000 35.000000 42.500000 800.00}}

test phase-end-exact {S that ends exactly as CLK falls needs no slave row and puts nothing on it, also where t_n + S rounds past the fall} -body {
    set master [row [side 172e-12 20e-12 10e-12] [side 172e-12 20e-12 10e-12]]
    set slave [row [side 172e-12 40e-12 10e-12] [side 172e-12 40e-12 10e-12] slave]
    set rounded [row [side 200e-12 20e-12 10e-12] [side 200e-12 20e-12 10e-12]]
    set alone [whetau::mtbf::at $master 328e-12 1e9 100e6 0.5]
    set paired [whetau::mtbf::at $master 328e-12 1e9 100e6 0.5 $slave]
    set rounding [whetau::mtbf::at $rounded 500e-12 500e6 100e6 0.35]
    list [format %.2f [expr {[dict get $alone ends] * 1e12}]] [format %.4f [dict get $alone high]] [dict get $alone low] \
        [expr {[dict get $paired mtbf] == [dict get $alone mtbf]}] [dict get $paired low] \
        [expr {200e-12 + 500e-12 > 0.35 / 500e6}] [format %.4f [dict get $rounding high]] [dict get $rounding low] \
        [catch {whetau::mtbf::at $master 328.01e-12 1e9 100e6 0.5}]
} -result {500.00 16.4000 0.0 1 0.0 1 25.0000 0.0 1}

test t_n-before-fall {a master row whose t_n is not before CLK falls is refused for the MTBF and the S needed, and one just before it is taken} -body {
    set master [row [side 172e-12 20e-12 10e-12] [side 172e-12 20e-12 10e-12]]
    list [catch {whetau::mtbf::at $master 0 1e9 100e6 0.17} message] $message \
        [catch {whetau::mtbf::required $master 1.0 1e9 100e6 0.17}] \
        [catch {whetau::mtbf::at $master 0 1e9 100e6 0.17201}] [catch {whetau::mtbf::required $master 1.0 1e9 100e6 0.17201}]
} -result {1 {mtbf: sky130_fd_sc_hd__dfxtp_2 master rise: t_n 172.00 ps is not before CLK falls (170.00 ps at duty 0.17), and the master row holds only while CLK is high} 1 0 0}

test duty-limits {a duty just inside 0 and 1 is taken, and one at or past either limit is refused} -body {
    list [format %.3e [whetau::mtbf::falls 1e9 1e-9]] [format %.3f [expr {[whetau::mtbf::falls 1e9 0.999999] * 1e12}]] \
        {*}[lmap duty {0 1 -1e-9 1.000001} {
            catch {whetau::mtbf::falls 1e9 $duty} message
            set message
        }]
} -result {1.000e-18 999.999 {mtbf: the duty cycle must be a number above 0 and below 1, got '0'} {mtbf: the duty cycle must be a number above 0 and below 1, got '1'} {mtbf: the duty cycle must be a number above 0 and below 1, got '-1e-9'} {mtbf: the duty cycle must be a number above 0 and below 1, got '1.000001'}}

test exponent-range {an exponent past 700 fails before exp() overflows} -body {
    set master [row [side 500e-12 1e-12 10e-12] [side 500e-12 1e-12 10e-12]]
    set slave [row [side 500e-12 1e-12 10e-12] [side 500e-12 1e-12 10e-12] slave]
    list [catch {whetau::mtbf::at $master 700e-12 500e6 100e6 0.5 $slave}] \
        [catch {whetau::mtbf::at $master 701e-12 500e6 100e6 0.5 $slave} message] $message
} -result {0 1 {mtbf: sky130_fd_sc_hd__dfxtp_2 master rise: the exponent 701 is past 700, where the MTBF no longer fits a double}}

test required-phases {the S needed within CLK high, past it with a slave row, and not reached without one} -body {
    set master [row [side 300e-12 20e-12 10e-12] [side 340e-12 20e-12 10e-12]]
    set slave [row [side 300e-12 30e-12 10e-12] [side 340e-12 30e-12 10e-12] slave]
    set within [whetau::mtbf::required $master [expr {exp(30.0) / 1e6}] 500e6 100e6 0.5]
    set beyond [whetau::mtbf::required $master [expr {exp(43.0) / 1e6}] 500e6 100e6 0.5 $slave]
    set short [whetau::mtbf::required $master [expr {exp(43.0) / 1e6}] 500e6 100e6 0.5]
    set past [whetau::mtbf::required $master [expr {exp(88.01) / 1e6}] 500e6 100e6 0.5 $slave]
    lmap result [list $within $beyond $short $past] {
        list [format %.2f [expr {[dict get $result settle] * 1e12}]] [dict get $result reached] [dict get $result phase]
    }
} -result {{600.00 1 high} {960.00 1 low} {660.00 0 high} {1660.00 0 low}}

# t_n 500 ps at 500 MHz and duty 0.5: CLK high holds an exponent of 25 at tau 20 ps
test required-crosses-fall {the S needed just short of CLK falling stays in the high phase, just past it the slave's tau takes the rest, and both give the target back} -body {
    set master [row [side 500e-12 20e-12 10e-12] [side 500e-12 20e-12 10e-12]]
    set slave [row [side 500e-12 40e-12 10e-12] [side 500e-12 40e-12 10e-12] slave]
    lmap exponent {24.9 25.1} {
        set target [expr {exp($exponent) / 1e6}]
        set result [whetau::mtbf::required $master $target 500e6 100e6 0.5 $slave]
        set back [whetau::mtbf::at $master [dict get $result settle] 500e6 100e6 0.5 $slave]
        list [format %.2f [expr {[dict get $result settle] * 1e12}]] [dict get $result phase] \
            [expr {abs([dict get $back mtbf] / $target - 1.0) < 1e-9}]
    }
} -result {{498.00 high 1} {504.00 low 1}}

# SUMMARY
test read-case {the case summary's two rows, each with the later side's t_n} -body {
    set contents [whetau::mtbf::read $::summary]
    list [dict get $contents corner] [lmap row [dict get $contents rows] {
        list [dict get $row loop] [dict get $row edge] [dict get $row t_n] [dict get $row line]
    }]
} -result {tt_025C_1v80 {{master rise 1.720000e-10 2} {master fall 1.810000e-10 3}}}

test read-constraint-rows {constraint rows and comment lines are passed over} -body {
    list [llength [dict get [whetau::mtbf::read [variant constraint 4 "constraint sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise {1 2 3}"]] rows]] \
        [llength [dict get [whetau::mtbf::read [variant comment 4 "# a comment line"]] rows]]
} -result {2 2}

foreach {name number text message} [list \
    broken 2 [row_with "early \{" "early \{\{"] "*line 2 is not a Tcl list*" \
    words 2 "tau sky130_fd_sc_hd__dfxtp_2 master rise" "*line 2: a tau row is 'tau CELL LOOP EDGE {FIGURES}', got 4 words" \
    cell 2 [row_with sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__nokit_1] "*line 2: cell 'sky130_fd_sc_hd__nokit_1' is not in the cell table" \
    loop 2 [row_with "master rise" "middle rise"] "*line 2: sky130_fd_sc_hd__dfxtp_2 has no loop 'middle' (it has master, slave)" \
    edge 2 [row_with "master rise" "master both"] "*line 2: data edge 'both' is not rise or fall" \
    figure 2 [row_with "tau_fit 4.130000e-11" "tau_fit 41ps"] "*line 2: tau_fit '41ps' is not a positive number" \
    key 2 [row_with "T0 1.050000e-11 early" "early"] "*line 2: the figures have no T0" \
    side 2 [row_with "playback 1.200000e-02" "playback -1"] "*line 2: early playback '-1' is not a number of at least 0" \
    range 2 [row_with "range \{1.000000e-15 1.000000e-11\} playback 1.8" "range \{1.000000e-11 1.000000e-15\} playback 1.8"] "*line 2: late range * is not {DMIN DMAX} with 0 < DMIN < DMAX" \
    earlier 2 [row_with "t_n 1.720000e-10 T0 1.050000e-11 early" "t_n 1.660000e-10 T0 1.050000e-11 early"] "*line 2: t_n 1.660000e-10 is not the later of the two sides (1.720000e-10)" \
    window 2 [row_with "T0 1.050000e-11 early" "T0 5.600000e-12 early"] "*line 2: T0 5.600000e-12 is not the sum of T0 of the two sides (1.050000e-11)" \
    twice 4 [row_with "rise" "rise"] "*line 4: a second row of sky130_fd_sc_hd__dfxtp_2 master rise (the first is on line 2)" \
    kind 4 "delay sky130_fd_sc_hd__dfxtp_2" "*line 4: unknown row 'delay' (known: conditions, constraint, tau)" \
    conditions 1 "# no conditions" "mtbf: * has no conditions row" \
] {
    test garbled-$name "a garbled summary ($name) fails with its line" -body {
        whetau::mtbf::read [variant $name $number $text]
    } -returnCodes error -match glob -result $message
}

# COMMAND
test command-table {per master row the tau of each phase, the time S is counted from, T_W, the MTBF at S with the time S ends, and the S needed} -body {
    lassign [mtbf [list -summary $summary -cells dfxtp_2 -settle 300e-12 -fclk 1e9 -fdata 1e8]] code output
    set lines [split $output \n]
    list $code [lindex $lines 0] [lrange [lindex $lines 4] 1 end] [lrange [lindex $lines 5] 1 end]
} -result {0 {tt_025C_1v80 from */tau-dfxtp_2.summary: S 300.00 ps after t_n, f_clk 1e+09 Hz, duty 0.5 (CLK falls 500.00 ps after the edge), f_data 1e+08 Hz, target 10 years} {rise 41.30 - 172.00 10.500 7.264 0.000 1.360e-03 4.309e-11 472.00 >328.00 >500.00} {fall 39.20 - 181.00 10.500 7.653 0.000 2.007e-03 6.359e-11 481.00 >319.00 >500.00}} -match glob

test command-needed-reached {at 200 MHz the S needed for ten years fits in CLK high, counted from each row's t_n} -body {
    lassign [mtbf [list -summary $summary -settle 2e-9 -fclk 2e8 -fdata 1e7]] code output
    list $code [lrange [lindex [split $output \n] 4] 8 end] [lrange [lindex [split $output \n] 5] 8 end]
} -result {0 {5.117e+16 1.621e+09 2172.00 1219.27 1391.27} {6.850e+17 2.170e+10 2181.00 1157.27 1338.27}}

# master rise 41.30 ps, slave rise 30.10 ps: 328 ps of S before CLK falls and 272 ps after it
test command-slave {past CLK falling the slave row of the same data edge takes over, and rows that give no MTBF are named} -body {
    lassign [mtbf [list -summary [file join $cases tau-phases.summary] -settle 600e-12 -fclk 1e9 -fdata 1e8]] code output
    set lines [split $output \n]
    list $code [llength $lines] [lrange [lindex $lines 4] 1 end] {*}[lrange $lines end-2 end]
} -result {0 12 {rise 41.30 30.10 172.00 10.500 7.942 9.037 2.251e+01 7.134e-07 772.00 >828.00 >1000.00} {sky130_fd_sc_hd__dfxtp_2 rise: 10 years need more settling than the 828.00 ps before the next clock edge} {sky130_fd_sc_hd__dfxtp_2 slave fall is left out: no master row of that data edge} {sky130_fd_sc_hd__dlxtp_1 latch rise is left out: not a loop of a flop}}

# duty 0.3 at 500 MHz: CLK falls at 600 ps, 428 ps after t_n, which holds 10.36 of the 32.74 that
# ten years need, and the slave's 30.10 ps takes the rest
test command-duty {-duty moves CLK falling, and the S needed crosses into the low phase at the slave's tau} -body {
    lassign [mtbf [list -summary [file join $cases tau-phases.summary] -settle 600e-12 -fclk 5e8 -fdata 1e8 -duty 0.3]] code output
    set lines [split $output \n]
    list $code [string range [lindex $lines 0] [string first duty [lindex $lines 0]] end] [lrange [lindex $lines 4] 1 end]
} -result {0 {duty 0.3 (CLK falls 600.00 ps after the edge), f_data 1e+08 Hz, target 10 years} {rise 41.30 30.10 172.00 10.500 10.363 5.714 1.829e+01 5.796e-07 772.00 1101.57 1273.57}}

test command-duty-limits {a duty just inside 0 and 1 is taken, and one at or past either limit, or garbled, is refused by name} -body {
    set taken [lmap {duty fclk} {0.001 1e6 0.999 1e9} {
        lassign [mtbf [list -summary $summary -settle 300e-12 -fclk $fclk -fdata 1e5 -duty $duty]] code output
        list $code [lindex [split $output \n] 0]
    }]
    set refused [lmap duty {0 1 -0.001 1.001 half 0.5% {} nan {0.5 0.5}} {
        lassign [mtbf [list -summary $summary -settle 300e-12 -fclk 1e9 -fdata 1e8 -duty $duty]] code output
        list $code $output
    }]
    list {*}[lmap entry $taken {list [lindex $entry 0] [regexp {duty [0-9.]+ \(CLK falls [0-9.]+ ps} [lindex $entry 1] match] $match}] {*}$refused
} -result [list {0 1 {duty 0.001 (CLK falls 1000.00 ps}} {0 1 {duty 0.999 (CLK falls 999.00 ps}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '0'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '1'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '-0.001'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '1.001'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got 'half'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '0.5%'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got ''}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got 'nan'}} \
    {1 {whetau: mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '0.5 0.5'}} \
]

test command-clock-high {a settle past CLK falling without a slave row fails with the reason} -body {
    mtbf [list -summary $summary -settle 400e-12 -fclk 1e9 -fdata 1e8]
} -result {1 {whetau: mtbf: sky130_fd_sc_hd__dfxtp_2 master rise: S 400.00 ps from t_n 172.00 ps ends at 572.00 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__dfxtp_2 rise, the loop that resolves after it}}

test command-bad-input {a word for S, a negative frequency, a latch, a flop with no master row, a summary of latches only, an unknown cell and a missing option fail by name} -body {
    set phases [split [whetau::read_file [file join $cases tau-phases.summary]] \n]
    set latches [file join $scratch latches.summary]
    whetau::write_atomic $latches "[lindex $phases 0]\n[lindex $phases 4]\n"
    lmap arguments [list \
        [list -summary $summary -settle 300ps -fclk 1e9 -fdata 1e8] \
        [list -summary $summary -settle 300e-12 -fclk -1e9 -fdata 1e8] \
        [list -summary $summary -cells dlxtp_1 -settle 300e-12 -fclk 1e9 -fdata 1e8] \
        [list -summary $summary -cells dfrtp_4 -settle 300e-12 -fclk 1e9 -fdata 1e8] \
        [list -summary $latches -settle 300e-12 -fclk 1e9 -fdata 1e8] \
        [list -summary $summary -cells nokit_1 -settle 300e-12 -fclk 1e9 -fdata 1e8] \
        [list -summary $summary -settle 300e-12 -fclk 1e9] \
        [list -summary [file join $scratch none.summary] -settle 300e-12 -fclk 1e9 -fdata 1e8] \
    ] {
        lassign [mtbf $arguments] code output
        list $code [string map [list $summary SUMMARY $scratch SCRATCH] $output]
    }
} -result [list \
    {1 {whetau: mtbf: -settle must be a number of at least 0 (s), got '300ps'}} \
    {1 {whetau: mtbf: -fclk must be a positive number (Hz), got '-1e9'}} \
    {1 {whetau: mtbf: sky130_fd_sc_hd__dlxtp_1 has no master loop in the cell table, and the MTBF is figured for flops only}} \
    {1 {whetau: mtbf: SUMMARY has no master row of sky130_fd_sc_hd__dfrtp_4}} \
    {1 {whetau: mtbf: SCRATCH/latches.summary has no master row}} \
    {1 {whetau: unknown cell 'nokit_1' (the cell table has sky130_fd_sc_hd__dfxtp_2, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__edfxtp_1, sky130_fd_sc_hd__dlxtp_1, sky130_fd_sc_hd__dlclkp_2)}} \
    {1 {whetau: mtbf: -fdata is required}} \
    {1 {whetau: mtbf: no summary SCRATCH/none.summary: whetau tau writes it}} \
]

cleanupTests
