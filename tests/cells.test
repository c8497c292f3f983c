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
} -result {ports supplies pins output ff constraints delays capacitance}

test cells-entry-complete {the dfxtp_2 entry with only required and loop keys is taken} -body {
    define $entry
} -result {}

test cells-missing-key {an entry without ff fails} -body {
    define [dict remove $entry ff]
} -returnCodes error -result {cell table: test_cell has no 'ff'}

test cells-unread-key {an entry with a key nothing reads fails} -body {
    define [dict merge $entry {group ff}]
} -returnCodes error -match glob -result {cell table: test_cell has 'group', which nothing reads *}

test cells-garbled {an entry that is not a dict fails} -body {
    define {ports {CLK D} supplies}
} -returnCodes error -result {cell table: the entry of test_cell is not a dict}

cleanupTests
