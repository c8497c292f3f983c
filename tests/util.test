source [file join [file dirname [info script]] common.tcl]

test literal-17-digits {a time keeps its full precision through the literal} -body {
    set t [expr {2e-9 + 3.7e-17}]
    list [expr {[whetau::literal $t] == $t}] [expr {[format %g $t] == $t}]
} -result {1 0}

test literal-garbled {a value that is not a number fails} -body {
    whetau::literal 2ns
} -returnCodes error -match glob -result *

test kit-nokit {an unknown kit name fails and names the kit} -body {
    whetau::kitdir nokit
} -returnCodes error -match glob -result {*kit nokit*}

test corner-unknown {an unknown corner fails} -body {
    whetau::corner::get tt_nokit
} -returnCodes error -match glob -result {*unknown corner*}

cleanupTests
