source [file join [file dirname [info script]] common.tcl]

# OPTIONS
test options-default {the default set is reltol 1e-4 with gear} -body {
    whetau::deck::option_line [whetau::deck::merge_options {}]
} -result {method=gear reltol=1e-4}

test options-merge-reltol {a tolerance study keeps gear} -body {
    whetau::deck::option_line [whetau::deck::merge_options {reltol=1e-3}]
} -result {method=gear reltol=1e-3}

test options-merge-method {an integration study keeps reltol} -body {
    whetau::deck::option_line [whetau::deck::merge_options {method=trap}]
} -result {method=trap reltol=1e-4}

test options-studies-differ {the two studies give different decks} -body {
    expr {[whetau::deck::option_line [whetau::deck::merge_options {reltol=1e-3}]] ne
          [whetau::deck::option_line [whetau::deck::merge_options {method=trap}]]}
} -result 1

test options-tmax {tmax is taken as a time and kept off the .option line} -body {
    set merged [whetau::deck::merge_options {tmax=0.25p} 1e-12]
    list [dict get $merged tmax] [whetau::deck::option_line $merged]
} -result {2.5e-13 {method=gear reltol=1e-4}}

test options-garbled {an option that is not name=value fails} -body {
    whetau::deck::merge_options {reltol}
} -returnCodes error -match glob -result {*not of the form name=value*}

test options-bad-time {a tmax that is not a time fails} -body {
    whetau::deck::merge_options {tmax=fast}
} -returnCodes error -match glob -result {*is not a time*}

test options-unsupported {an option outside the supported set fails, as ngspice would ignore it} -body {
    whetau::deck::merge_options {nosuchopt=1}
} -returnCodes error -match glob -result {option 'nosuchopt' is not one Whetau supports *}

test options-method {a method other than gear or trap fails} -body {
    whetau::deck::merge_options {method=foo}
} -returnCodes error -result {option method=foo: the value must be one of gear, trap}

test options-reltol-text {a reltol that is not a number fails} -body {
    whetau::deck::merge_options {reltol=abc}
} -returnCodes error -result {option reltol=abc: the value must be a positive number}

test options-reltol-bounds {reltol just below 1 passes, 1 and 0 fail} -body {
    list [dict get [whetau::deck::merge_options {reltol=0.999}] reltol] \
        [catch {whetau::deck::merge_options {reltol=1}}] [catch {whetau::deck::merge_options {reltol=0}}]
} -result {0.999 1 1}

test options-maxord-bounds {maxord 6 passes with gear and 7 fails, trap takes 2 and not 3} -body {
    list [dict get [whetau::deck::merge_options {maxord=6}] maxord] [catch {whetau::deck::merge_options {maxord=7}}] \
        [dict get [whetau::deck::merge_options {method=trap maxord=2}] maxord] \
        [catch {whetau::deck::merge_options {method=trap maxord=3}} message] $message
} -result {6 1 2 1 {option maxord=3: trap integrates to order 2 at most}}

test options-twice {an option given twice fails} -body {
    whetau::deck::merge_options {reltol=1e-3 RELTOL=1e-5}
} -returnCodes error -result {option 'reltol' is given twice}

test options-tmax-zero {a tmax of zero fails} -body {
    whetau::deck::merge_options {tmax=0p}
} -returnCodes error -result {option tmax=0.0: the value must be a positive time}

# MODELS
test models-tt-section {the tt section expands into absolute includes and its params} -body {
    set text [whetau::deck::models tt_025C_1v80]
    set includes [regexp -all -inline -line {^\.include "(/[^"]+)"$} $text]
    list [expr {[llength $includes] / 2}] [regexp -line {^\.param corner_factor=1$} $text] \
        [regexp {parameters_fet_tt\.spice} $text] [regexp {_ss\.spice|_ff\.spice} $text]
} -result {13 1 1 0}

test models-ss-section {the ss corner reads the ss section} -body {
    regexp {parameters_fet_ss\.spice} [whetau::deck::models ss_100C_1v60]
} -result 1

test models-missing-file {a missing model file fails and names it} -body {
    whetau::deck::models tt_025C_1v80 /nonexistent/sky130.lib.spice
} -returnCodes error -match glob -result {*model file not found: /nonexistent/sky130.lib.spice*}

test models-folder {a model file that is a folder fails with one clear line} -setup {
    set dir [makeDirectory models-folder]
} -body {
    whetau::deck::model_file $dir
} -cleanup {
    removeDirectory models-folder
} -returnCodes error -match glob -result {model file */models-folder is a folder}

test models-missing-include {a section that includes a missing file fails and names it} -setup {
    set dir [makeDirectory models-missing]
    set lib [makeFile ".lib tt\n.include continuous/none.spice\n.endl tt\n" sky130.lib.spice $dir]
} -body {
    whetau::deck::models tt_025C_1v80 $lib
} -cleanup {
    removeDirectory models-missing
} -returnCodes error -match glob -result {*model file not found:*none.spice*}

test models-missing-section {a model file without the corner's section fails} -setup {
    set dir [makeDirectory models-nosection]
    set lib [makeFile ".lib ff\n.endl ff\n" sky130.lib.spice $dir]
} -body {
    whetau::deck::models tt_025C_1v80 $lib
} -cleanup {
    removeDirectory models-nosection
} -returnCodes error -match glob -result {*section tt not found*}

test models-nokit {the kit name nokit fails} -body {
    set saved [expr {[info exists ::env(WHETAU_KIT)] ? $::env(WHETAU_KIT) : ""}]
    set ::env(WHETAU_KIT) nokit
    catch {whetau::deck::models tt_025C_1v80} message
    set ::env(WHETAU_KIT) $saved
    set message
} -match glob -result {*kit nokit*}

# TEMPLATES
test fill-leftover {a placeholder left unfilled fails and is named} -body {
    whetau::deck::fill "a @CELL@ @LOAD@ @NONCE@" {CELL x}
} -returnCodes error -match glob -result {*not filled: @LOAD@}

test fill-nonce-kept {the nonce placeholder is left for the pool} -body {
    whetau::deck::fill "echo nonce = @NONCE@ @CELL@" {CELL x}
} -result {echo nonce = @NONCE@ x}

test instance-port-order {the instance follows the kit port order with supplies tied} -body {
    whetau::deck::instance dfxtp_2
} -result {xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_2}

test cell-unknown {an unknown cell fails and is named} -body {
    whetau::cells::full dfxtp_9
} -returnCodes error -match glob -result {*unknown cell 'dfxtp_9'*}

test ramp-full {a 0.5 ns slew between 20 and 80% is a 0.8333 ns ramp} -body {
    format %.4f [whetau::deck::ramp 0.5 {slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 slew_derate_from_library 1.0}]
} -result 0.8333

cleanupTests
