source [file join [file dirname [info script]] common.tcl]

# model points t_n + tau ln(1 + T0 / d) at the given offsets, plus noise in ps where given
proc model {t_n tau T0 offsets {noise {}}} {
    set out {}
    foreach d $offsets n [lrange [concat $noise [lrepeat [llength $offsets] 0]] 0 [llength $offsets]-1] {
        lappend out [expr {$t_n + $tau * log(1.0 + $T0 / $d) + $n * 1e-12}]
    }
    return $out
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set decades [whetau::resolution::offsets 1e-15 1e-11 9]
set example {t_n 1.66e-10 tau 4.07e-11 T0 5.6e-12 range {1e-15 1e-11} residual 0.0}

# FIT
test fit-recovers-model {t_n, tau and T0 come back from points of the model, with the range of the offsets} -body {
    set fit [whetau::resolution::fit $decades [model 166e-12 40.7e-12 5.6e-12 $decades]]
    list [near [dict get $fit t_n] 166e-12 1e-6] [near [dict get $fit tau] 40.7e-12 1e-6] \
        [near [dict get $fit T0] 5.6e-12 1e-6] [dict get $fit range] [expr {[dict get $fit residual] < 1e-18}]
} -result {1 1 1 {1e-15 1e-11} 1}

test fit-recovers-mid-knee {a knee in the middle of the range and a short tau are found as well} -body {
    set offsets [whetau::resolution::offsets 1e-15 1e-11 7]
    set fit [whetau::resolution::fit $offsets [model 300e-12 20e-12 1e-13 $offsets]]
    list [near [dict get $fit t_n] 300e-12 1e-6] [near [dict get $fit tau] 20e-12 1e-6] [near [dict get $fit T0] 1e-13 1e-6]
} -result {1 1 1}

test fit-noise {with up to 0.2 ps of noise t_n lands within 1 ps, tau within 1% and T0 within 5%} -body {
    set fit [whetau::resolution::fit $decades [model 166e-12 40.7e-12 5.6e-12 $decades {0.2 -0.15 0.1 -0.2 0.05 0.15 -0.1 0.2 -0.2}]]
    list [expr {abs([dict get $fit t_n] - 166e-12) < 1e-12}] [near [dict get $fit tau] 40.7e-12 0.01] \
        [near [dict get $fit T0] 5.6e-12 0.05] [expr {[dict get $fit residual] > 0 && [dict get $fit residual] < 0.2e-12}]
} -result {1 1 1 1}

test fit-too-few {three points are too few} -body {
    whetau::resolution::fit {1e-15 1e-13 1e-11} [model 166e-12 40.7e-12 5.6e-12 {1e-15 1e-13 1e-11}]
} -returnCodes error -result {resolution: a fit needs at least 4 points, got 3}

test fit-non-monotonic {a time that rises as the offset grows fails, named with its neighbour} -body {
    set times [model 166e-12 40.7e-12 5.6e-12 {1e-15 1e-14 1e-13 1e-12}]
    lset times 2 [expr {[lindex $times 1] + 1e-12}]
    whetau::resolution::fit {1e-15 1e-14 1e-13 1e-12} $times
} -returnCodes error -match glob -result {resolution: times must fall as the offset grows, got * at 1e-14 then * at 1e-13}

test fit-flat {two equal times in a row fail} -body {
    whetau::resolution::fit {1e-15 1e-14 1e-13 1e-12} {3e-10 2.5e-10 2.5e-10 2e-10}
} -returnCodes error -match glob -result {resolution: times must fall*}

test fit-offsets-order {offsets that do not rise, or are not positive, fail} -body {
    set times {3e-10 2.5e-10 2.2e-10 2e-10}
    list [catch {whetau::resolution::fit {1e-15 1e-13 1e-14 1e-12} $times} message] $message \
        [catch {whetau::resolution::fit {0 1e-14 1e-13 1e-12} $times} message] $message
} -result {1 {resolution: offsets must rise strictly, got 1e-13 then 1e-14} 1 {resolution: offsets must be positive, got 0}}

test fit-garbled {a word among the times, a broken list and unequal counts fail} -body {
    set offsets {1e-15 1e-14 1e-13 1e-12}
    set broken "3e-10 \{2e-10"
    list [catch {whetau::resolution::fit $offsets {3e-10 2.5e-10 x 2e-10}} message] $message \
        [catch {whetau::resolution::fit $offsets $broken} message] [string equal $message "resolution: the times are not a Tcl list: $broken"] \
        [catch {whetau::resolution::fit $offsets {3e-10 2.5e-10 2e-10}} message] $message
} -result {1 {resolution: times item 2 is not a number: 'x'} 1 1 1 {resolution: 4 offsets but 3 times}}

test fit-knee-unreached {points on a straight log line, with no knee among them, leave T0 unfixed} -body {
    whetau::resolution::fit $decades [lmap d $decades {expr {300e-12 - 20e-12 * log($d / 1e-11)}}]
} -returnCodes error -result {resolution: T0 runs to the largest value searched (1.000e-08 s), so the offsets 1.000e-15 to 1.000e-11 s do not fix the knee}

test predict-knee {at d = T0 the curve stands tau ln 2 above t_n} -body {
    near [whetau::resolution::predict $example 5.6e-12] [expr {166e-12 + 40.7e-12 * log(2.0)}] 1e-12
} -result 1

test predict-bad {a zero offset and a fit without tau fail} -body {
    list [catch {whetau::resolution::predict $example 0} message] $message \
        [catch {whetau::resolution::predict {t_n 1e-10 T0 1e-12 range {1e-15 1e-11}} 1e-12} message] $message
} -result {1 {resolution: an offset must be a positive number, got '0'} 1 {resolution: the fit has no tau: t_n 1e-10 T0 1e-12 range {1e-15 1e-11}}}

test slope-ends {the log slope is near tau far inside the knee and half of it at the knee} -body {
    list [near [whetau::resolution::slope $example 1e-15] 40.7e-12 1e-3] [near [whetau::resolution::slope $example 5.6e-12] 20.35e-12 1e-12]
} -result {1 1}

# PLAYBACK
# times at two offsets, each the curve's value plus an error in ps
proc played {fit offsets errors} {
    lmap d $offsets e $errors {expr {[whetau::resolution::predict $fit $d] + $e * 1e-12}}
}

test playback-five-percent {an error just inside 5% of the time passes, and one just past fails} -body {
    set t [whetau::resolution::predict $example 1e-12]
    set inside [expr {0.0499 * $t / (1 - 0.0499)}]
    set past [expr {0.0501 * $t / (1 - 0.0501)}]
    set pass [whetau::resolution::playback $example {1e-12} [list [expr {$t + $inside}]]]
    set fail [whetau::resolution::playback $example {1e-12} [list [expr {$t + $past}]]]
    list [dict get $pass pass] [format %.4f [dict get $pass fraction]] [dict get $fail pass] [format %.4f [dict get $fail fraction]]
} -result {1 0.0499 0 0.0501}

test playback-two-ps {where 5% is under 2 ps, an error of 1.99 ps passes and one of 2.01 ps fails} -body {
    set small {t_n 10e-12 tau 1e-12 T0 1e-12 range {1e-15 1e-11}}
    list [dict get [whetau::resolution::playback $small {1e-12} [played $small {1e-12} {-1.99}]] pass] \
        [dict get [whetau::resolution::playback $small {1e-12} [played $small {1e-12} {-2.01}]] pass]
} -result {1 0}

test playback-worst-by-size {the larger error is the worst whether it comes first or last} -body {
    set offsets {1e-14 1e-13}
    set first [whetau::resolution::playback $example $offsets [played $example $offsets {-9 4}]]
    set last [whetau::resolution::playback $example $offsets [played $example $offsets {4 -9}]]
    list [dict get $first at] [format %.2f [expr {[dict get $first worst] * 1e12}]] \
        [dict get $last at] [format %.2f [expr {[dict get $last worst] * 1e12}]] [dict get $first pass]
} -result {1e-14 -9.00 1e-13 -9.00 1}

test playback-one-point-fails {one point past its bound fails the side however small the others are} -body {
    set offsets {1e-15 1e-14 1e-13 1e-12}
    dict get [whetau::resolution::playback $example $offsets [played $example $offsets {0 0 30 0}]] pass
} -result 0

test playback-outside-range {a playback offset outside the claimed range fails} -body {
    whetau::resolution::playback $example {2e-11} [played $example {2e-11} {0}]
} -returnCodes error -result {resolution: playback offset 2.000000e-11 s lies outside the claimed range 1.000000e-15 to 1.000000e-11 s}

test playback-garbled {a missing time, a word for a time and no points at all fail} -body {
    list [catch {whetau::resolution::playback $example {1e-14 1e-13} {2e-10}} message] $message \
        [catch {whetau::resolution::playback $example {1e-14} {nan}} message] $message \
        [catch {whetau::resolution::playback $example {} {}} message] $message
} -result {1 {resolution: 2 playback offsets but 1 times} 1 {resolution: playback times item 0 is not a number: 'nan'} 1 {resolution: playback has no points}}

# AGREEMENT
test agree-ten-percent {tau_fit 9.99% and 10.01% away from tau_efold, above and below} -body {
    lmap tau_fit {43.996e-12 44.004e-12 36.004e-12 35.996e-12} {
        set result [whetau::resolution::agree $tau_fit 40e-12]
        list [format %.5f [dict get $result ratio]] [dict get $result pass]
    }
} -result {{1.09990 1} {1.10010 0} {0.90010 1} {0.89990 0}}

test agree-bad {a tau_efold of zero and a word for tau_fit fail} -body {
    list [catch {whetau::resolution::agree 40e-12 0} message] $message \
        [catch {whetau::resolution::agree 40ps 40e-12} message] $message
} -result {1 {resolution: tau_efold must be a positive number, got '0'} 1 {resolution: tau_fit must be a positive number, got '40ps'}}

# OFFSETS
test offsets-decades {nine offsets from 1e-15 to 1e-11 s, two a decade, decade points exact} -body {
    set offsets [whetau::resolution::offsets 1e-15 1e-11 9]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets 2] [lindex $offsets 4] [lindex $offsets end] \
        [format %.6e [lindex $offsets 1]]
} -result {9 1e-15 1e-14 1e-13 1e-11 3.162278e-15}

test offsets-bad {a high end below the low end and a count of one fail} -body {
    list [catch {whetau::resolution::offsets 1e-11 1e-15 9} message] $message \
        [catch {whetau::resolution::offsets 1e-15 1e-11 1} message] $message
} -result {1 {resolution: offsets need 0 < LOW < HIGH, got '1e-11' and '1e-15'} 1 {resolution: the offset count must be a whole number of at least 2, got '1'}}

test heldout-knee {the knee and three midpoints spread over the range, none of them a fit point} -body {
    set held [whetau::resolution::heldout $example $decades]
    list [lmap d $held {format %.4e $d}] [llength [lmap d $held {expr {$d in $decades ? $d : [continue]}}]]
} -result {{1.7783e-15 5.6234e-14 1.7783e-12 5.6000e-12} 0}

test heldout-no-knee {with the knee outside the range, four midpoints from first to last} -body {
    set fit [dict replace $example T0 5e-11]
    lmap d [whetau::resolution::heldout $fit $decades] {format %.4e $d}
} -result {1.7783e-15 1.7783e-14 5.6234e-13 5.6234e-12}

test heldout-inside-range {only intervals inside the claimed range give playback offsets} -body {
    set fit [dict replace $example range {1e-14 1e-12} T0 5e-11]
    lmap d [whetau::resolution::heldout $fit $decades] {format %.4e $d}
} -result {1.7783e-14 5.6234e-14 1.7783e-13 5.6234e-13}

test heldout-too-few {four playback offsets need more than three fit intervals} -body {
    whetau::resolution::heldout [dict replace $example T0 5e-11] {1e-15 1e-14 1e-13 1e-12}
} -returnCodes error -result {resolution: 4 playback offsets need 4 midpoints between fit points inside the range, there are 3}

cleanupTests
