source [file join [file dirname [info script]] common.tcl]

set dfxtp sky130_fd_sc_hd__dfxtp_2
set cases [file join $::whetau_root tests cases netlist]
set outdir [whetau::builddir tests netlist]
file delete -force $outdir

proc subckt_lines {path cell} {
    set lines [split [whetau::netlist::subckt_text [whetau::read_file $path] $cell] \n]
    return [lrange $lines 1 end-1]
}

proc devices {path cell} {
    return [lsearch -all -inline -regexp [subckt_lines $path $cell] {^[XxMm]}]
}

# KIT SUBCIRCUIT AND LEF

test ports-dfxtp {port order of the kit subcircuit} -body {
    whetau::netlist::ports $dfxtp
} -result {CLK D VGND VNB VPB VPWR Q}

test ports-unknown {an unknown cell fails and is named} -body {
    whetau::netlist::ports sky130_fd_sc_hd__dfxtp_9
} -returnCodes error -match glob -result {*cell sky130_fd_sc_hd__dfxtp_9 not in kit SPICE*}

test area-dfxtp {area is the product of the LEF SIZE line} -body {
    set lef [file join [whetau::kitdir] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    regexp "MACRO $dfxtp\n.*?SIZE (\\S+) BY (\\S+) ;" [whetau::read_file $lef] -> width height
    list $width $height [expr {[whetau::netlist::area $dfxtp] == $width * $height}] \
        [expr {abs([whetau::netlist::area $dfxtp] - 7.82 * 2.72) < 1e-9}]
} -result {7.820 2.720 1 1}

test area-unknown {a missing macro is named} -body {
    whetau::netlist::area sky130_fd_sc_hd__dfxtp_9
} -returnCodes error -match glob -result {*macro sky130_fd_sc_hd__dfxtp_9 not in kit LEF*}

test ports-nokit {a wrong kit is named} -setup {
    set saved [expr {[info exists ::env(WHETAU_KIT)] ? $::env(WHETAU_KIT) : ""}]
    set ::env(WHETAU_KIT) nokit
} -body {
    whetau::netlist::ports $dfxtp
} -cleanup {
    set ::env(WHETAU_KIT) $saved
} -returnCodes error -match glob -result {*kit nokit*}

# EXTRACTED NETLIST

test build-extracted {Magic netlist keeps kit ports, devices with geometry, and capacitors} -body {
    set path [whetau::netlist::build $dfxtp -outdir [file join $outdir first]]
    set lines [subckt_lines $path $dfxtp]
    set devices [devices $path $dfxtp]
    set geometry [llength [lsearch -all -regexp $devices {\sad=\S+ pd=\S+ as=\S+ ps=\S+}]]
    set capacitors [llength [lsearch -all -regexp $lines {^C\S+ \S+ \S+ \S+$}]]
    list [file tail $path] [llength $devices] $geometry [expr {$capacitors > 20}]
} -result [list $dfxtp.spice 26 26 1]

test build-extracted-ports {the written .subckt line has the kit port order} -body {
    set path [file join $outdir first $dfxtp.spice]
    lrange [regexp -all -inline {\S+} [lindex [split [whetau::netlist::subckt_text [whetau::read_file $path] $dfxtp] \n] 0]] 2 end
} -result {CLK D VGND VNB VPB VPWR Q}

test build-repeatable {two extractions give the same text} -body {
    set second [whetau::netlist::build $dfxtp -outdir [file join $outdir second]]
    expr {[whetau::read_file [file join $outdir first $dfxtp.spice]] eq [whetau::read_file $second]}
} -result 1

test build-work-removed {the work folder goes after a build} -body {
    glob -nocomplain -directory [file join $outdir first work] *
} -result {}

test build-kit {kit source copies only the subcircuit} -body {
    set path [whetau::netlist::build $dfxtp -source kit -outdir $outdir]
    set text [whetau::read_file $path]
    list [string equal $path [file join $outdir kit $dfxtp.spice]] [llength [devices $path $dfxtp]] \
        [regexp -all -line {^\.subckt} $text] [regexp -line {^C} $text]
} -result {1 26 1 0}

test build-unknown {an unknown cell fails and is named} -body {
    whetau::netlist::build sky130_fd_sc_hd__dfxtp_9 -outdir $outdir
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfxtp_9*}

test build-bad-source {an unknown source fails} -body {
    whetau::netlist::build $dfxtp -source spef -outdir $outdir
} -returnCodes error -match glob -result {*unknown netlist source 'spef'*}

# MAGIC FAILURES

test magic-missing {a missing magic command is named} -setup {
    set whetau::netlist::magic no_such_magic
} -body {
    whetau::netlist::build $dfxtp -outdir [file join $outdir missing]
} -cleanup {
    set whetau::netlist::magic magic
} -returnCodes error -match glob -result {*magic command 'no_such_magic' not found*}

test magic-fails {a failing Magic run names the cell and leaves no netlist} -setup {
    set whetau::netlist::magic false
} -body {
    set status [catch {whetau::netlist::build $dfxtp -outdir [file join $outdir failed]} message]
    list $status [string match "*extraction of $dfxtp failed*" $message] \
        [file exists [file join $outdir failed $dfxtp.spice]]
} -cleanup {
    set whetau::netlist::magic magic
} -result {1 1 0}

test magic-no-output {a Magic run that writes nothing names the cell} -setup {
    set whetau::netlist::magic true
} -body {
    whetau::netlist::build $dfxtp -outdir [file join $outdir silent]
} -cleanup {
    set whetau::netlist::magic magic
} -returnCodes error -match glob -result "*extraction of $dfxtp wrote no netlist*"

# PORT AND DEVICE CHECK

test check-built {a built netlist passes the check} -body {
    file tail [whetau::netlist::check [file join $outdir first $dfxtp.spice] $dfxtp]
} -result $dfxtp.spice

test check-ports-swapped {a changed port order fails} -body {
    whetau::netlist::check [file join $cases dfxtp_2_ports_swapped.spice] $dfxtp
} -returnCodes error -match glob -result {*ports are {D CLK VGND VNB VPB VPWR Q}, kit order is {CLK D VGND VNB VPB VPWR Q}*}

test check-device-count {a device count unlike the kit fails} -body {
    whetau::netlist::check [file join $cases dfxtp_2_short.spice] $dfxtp
} -returnCodes error -match glob -result {*has 2 devices, kit has 26*}

test check-other-cell {a netlist without the cell's subcircuit fails} -body {
    whetau::netlist::check [file join $cases dfxtp_2_short.spice] sky130_fd_sc_hd__dfrtp_4
} -returnCodes error -match glob -result {*holds no .subckt sky130_fd_sc_hd__dfrtp_4*}

file delete -force $outdir
cleanupTests
