source [file join [file dirname [info script]] common.tcl]

test literal-17-digits {a time keeps its full precision through the literal} -body {
    set t [expr {2e-9 + 3.7e-17}]
    list [expr {[whetau::literal $t] == $t}] [expr {[format %g $t] == $t}]
} -result {1 0}

test literal-garbled {a value that is not a number fails} -body {
    whetau::literal 2ns
} -returnCodes error -result {expected floating-point number but got "2ns"}

test kit-nokit {an unknown kit name fails and names the kit} -body {
    whetau::kitdir nokit
} -returnCodes error -match glob -result {*kit nokit*}

test corner-unknown {an unknown corner fails} -body {
    whetau::corner::get tt_nokit
} -returnCodes error -match glob -result {*unknown corner*}

test corner-default {the default corner is one of the corner table's, and every command takes it} -body {
    set known [dict keys $whetau::corner::table]
    list [expr {[whetau::corner::default] in $known}] [dict get [whetau::characterise::parse {-cells dfxtp_2}] -corner] \
        [dict get [whetau::release::parse {}] -corners]
} -result {1 tt_025C_1v80 tt_025C_1v80}

test tables-row-order {rows given last first come out in row order, each table on its own} -body {
    whetau::tables {k {a {2 {5 6} 0 {1 2} 1 {3 4}} b {1 {8} 0 {7}}}}
} -result {k {a {{1 2} {3 4} {5 6}} b {7 8}}}

test options-parse {options over defaults, an odd count and an unknown name} -body {
    list [whetau::parse_options test {-a 1 -b 2} {-b 3}] \
        [catch {whetau::parse_options test {-a 1} {-a}} odd] $odd \
        [catch {whetau::parse_options test {-a 1} {-c 1}} unknown] $unknown
} -result {{-a 1 -b 3} 1 {test: options come in pairs (-name value), got: -a} 1 {test: unknown option -c (known: -a)}}

test options-broken-list {options that are not a Tcl list fail} -body {
    set arguments "-a \{"
    catch {whetau::parse_options test {-a 1} $arguments} message
    string equal $message "test: the options are not a Tcl list: $arguments"
} -result 1

test figure-missing {a missing figure fails and names the place and the figure} -body {
    list [whetau::figure {x 1} x job] [catch {whetau::figure {x 1} y job} message] $message
} -result {1 1 {job: figure y missing}}

test read-file-folder {reading a folder fails with one clear message} -setup {
    set dir [makeDirectory read-folder]
} -body {
    whetau::read_file $dir
} -cleanup {
    removeDirectory read-folder
} -returnCodes error -match glob -result {*/read-folder is a folder, not a file}

test unit-scale-capacitance {1 pf scales by 1e-12, a garbled capacitance unit fails} -body {
    set garbled "1 \{pf"
    list [whetau::unit_scale {1 pf} capacitance] [catch {whetau::unit_scale $garbled capacitance} message] \
        [string equal $message "Liberty header: capacitance unit '$garbled' does not parse"]
} -result {1e-12 1 1}

# QUOTED LINES
test printable-plain {a printable line is quoted as it is} -body {
    whetau::printable {SIGNOFF PASS whetau-release: 7 passed}
} -result {SIGNOFF PASS whetau-release: 7 passed}

test printable-bytes {control characters and bytes above \x7e are escaped} -body {
    whetau::printable "a\x00b\x1b\t\x7f\xffc"
} -result {a\x00b\x1b\x09\x7f\xffc}

test printable-wide {a character above \xff is escaped as its UTF-8 bytes} -body {
    whetau::printable "a\u2014b"
} -result {a\xe2\x80\x94b}

test printable-limit {80 characters are kept whole, and 81 are cut to 77 and a mark} -body {
    set whole [whetau::printable [string repeat a 80]]
    set cut [whetau::printable [string repeat a 81]]
    list [string length $whole] [string length $cut] [string range $cut end-3 end]
} -result {80 80 a...}

test printable-escape-at-cut {an escape that does not fit before the mark is left out whole} -body {
    whetau::printable "[string repeat a 75]\x01\x02[string repeat b 10]"
} -result "[string repeat a 75]..."

test printable-bad-limit {a limit that is not a whole number of at least 4 fails} -body {
    list [catch {whetau::printable abc x} message] $message [catch {whetau::printable abc 3}]
} -result {1 {printable: the limit must be a whole number of at least 4, got 'x'} 1}

cleanupTests
