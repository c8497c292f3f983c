source [file join [file dirname [info script]] common.tcl]

set whetau [file join $::whetau_root bin whetau]
set cases [file join [file dirname [info script]] cases]

# exit code and output of bin/whetau, with the environment changed for the one call
# Only the named variables are put back, because unsetting the whole env array detaches it
# from the process environment.
proc whetau {arguments {environment {}}} {
    set saved {}
    foreach {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set code [catch {exec [info nameofexecutable] $::whetau {*}$arguments 2>@1} output]
    dict for {name value} $saved {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset ::env($name)
        }
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code $output]
}

# one line through whetau::fail, no trace, and no job started
proc refused {result} {
    lassign $result code output
    set clean [expr {[llength [split $output \n]] == 1 && [string match "whetau: *" $output]
        && ![string match "*internal error*" $output]}]
    return [list $code $clean $output]
}

# PARSING
test characterise-unknown-option {an unknown option fails and is named} -body {
    whetau::characterise::parse {-corners tt_025C_1v80}
} -returnCodes error -result {characterise: unknown option -corners (known: -corner, -cells, -jobs, -netlist, -options, -models, -out, -steps, -cache, -grids, -offgrid)}

test characterise-odd-options {an option without a value fails} -body {
    whetau::characterise::parse {-cells}
} -returnCodes error -result {characterise: options come in pairs (-name value), got: -cells}

test characterise-bad-netlist {a netlist source other than extracted or kit fails} -body {
    whetau::characterise::parse {-netlist schematic}
} -returnCodes error -result {characterise: -netlist must be extracted or kit, got 'schematic'}

test characterise-bad-step {an unknown step fails} -body {
    whetau::characterise::parse {-steps {delay leakage} -out x}
} -returnCodes error -result {characterise: unknown step 'leakage' in -steps (known: constraint delay capacitance offgrid)}

test characterise-unknown-cell {an unknown cell fails} -body {
    whetau::characterise::parse {-cells dfxtp_9}
} -returnCodes error -match glob -result {unknown cell 'dfxtp_9' (the cell table has *)}

test characterise-cache-file {a -cache that names a file fails before any job} -setup {
    set file [makeFile {} cache-is-a-file]
} -body {
    refused [whetau [list characterise -cells dfxtp_2 -steps capacitance -out [file join [file dirname $file] cache-file-out] -cache $file]]
} -cleanup {
    removeFile cache-is-a-file
    file delete -force [file join [configure -tmpdir] cache-file-out]
} -result [list 1 1 "whetau: characterise: -cache [file normalize [file join [configure -tmpdir] cache-is-a-file]] is a file, not a folder"]

test characterise-cache-empty {an explicitly empty -cache fails and is named, blank or not} -body {
    lmap value {{} { }} {
        catch {whetau::characterise::parse [list -cells dfxtp_2 -cache $value]} message
        set message
    }
} -result [lrepeat 2 {characterise: -cache is empty (leave it out for the default cache folder)}]

test characterise-cache-default {-cache left out keeps the default cache folder} -body {
    dict get [whetau::characterise::parse {-cells dfxtp_2}] -cache
} -result {}

test characterise-refused-no-out {a run refused for its -cache makes no -out folder} -setup {
    set file [makeFile {} refused-cache]
    set out [file join [configure -tmpdir] refused-out]
    file delete -force $out
} -body {
    lassign [refused [whetau [list characterise -cells dfxtp_2 -steps capacitance -out $out -cache $file]]] code clean
    list $code $clean [file exists $out]
} -cleanup {
    removeFile refused-cache
    file delete -force $out
} -result {1 1 0}

test characterise-out-under-file {an -out below a file fails and names the file} -setup {
    set file [makeFile {} out-parent]
} -body {
    catch {whetau::characterise::parse [list -cells dfxtp_2 -steps capacitance -out [file join $file lib]]} message
    string equal $message "characterise: -out [file join $file lib] cannot be made, because $file is a file"
} -cleanup {
    removeFile out-parent
} -result 1

test characterise-launcher {-launcher is not an option of the command} -body {
    whetau::characterise::parse {-launcher {}}
} -returnCodes error -match glob -result {characterise: unknown option -launcher *}

test characterise-command-line {the command written into the Liberty names corner, cells and netlist} -body {
    whetau::characterise::command_line [whetau::characterise::parse {-cells dfxtp_2 -options {reltol=1e-3}}]
} -result {bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted -options reltol=1e-3}

# OPTIONS NGSPICE WOULD IGNORE
test characterise-unknown-method {an integration method ngspice does not have fails before any run} -body {
    refused [whetau {characterise -options method=foo}]
} -result {1 1 {whetau: option method=foo: the value must be one of gear, trap}}

test characterise-unknown-simulator-option {an option name outside the supported set fails before any run} -body {
    refused [whetau {characterise -options nosuchopt=1}]
} -result {1 1 {whetau: option 'nosuchopt' is not one Whetau supports (supported: reltol, abstol, vntol, chgtol, trtol, gmin, method, maxord, tmax)}}

# INPUT CHECKED BEFORE SIMULATION
test characterise-reltol-not-number {a reltol that is not a number fails before any run} -body {
    refused [whetau {characterise -options reltol=abc}]
} -result {1 1 {whetau: option reltol=abc: the value must be a positive number}}

test characterise-jobs-zero {-jobs 0 fails before any netlist is extracted} -body {
    refused [whetau {characterise -jobs 0}]
} -result {1 1 {whetau: characterise: -jobs must be a whole number of at least 1, got '0'}}

test characterise-out-file {-out naming an existing file fails before any run} -setup {
    set file [makeFile "" out-file]
} -body {
    lassign [refused [whetau [list characterise -out $file]]] code clean output
    list $code $clean [string equal $output "whetau: characterise: -out $file is a file, not a folder"]
} -cleanup {
    removeFile out-file
} -result {1 1 1}

test characterise-time-unit {a kit header whose time_unit Whetau cannot write fails before any job} -setup {
    set pdk [makeDirectory pdk-nokit]
    set lib [file join $pdk nokit libs.ref sky130_fd_sc_hd lib]
    file mkdir $lib
    file copy [file join $cases header bad_time_unit.lib] [file join $lib sky130_fd_sc_hd__tt_025C_1v80.lib]
} -body {
    set out [file join $pdk out]
    lassign [refused [whetau [list characterise -models [whetau::deck::model_file] -out $out] [list PDK_ROOT $pdk WHETAU_KIT nokit]]] code clean output
    list $code $clean [string match "*time_unit '1ks' is not one Whetau writes" $output]
} -cleanup {
    removeDirectory pdk-nokit
} -result {1 1 1}

# NO TRACES
test characterise-models-folder {-models naming a folder gives one clear line} -setup {
    set folder [makeDirectory models-folder]
} -body {
    lassign [refused [whetau [list characterise -models $folder]]] code clean output
    list $code $clean [string equal $output "whetau: model file $folder is a folder"]
} -cleanup {
    removeDirectory models-folder
} -result {1 1 1}

test characterise-cells-not-list {-cells that is not a Tcl list gives one clear line} -body {
    lassign [refused [whetau [list characterise -cells "dfxtp_2 \{"]]] code clean output
    list $code $clean [string equal $output "whetau: characterise: -cells is not a Tcl list: dfxtp_2 \{"]
} -result {1 1 1}

# PARTIAL LIBERTY
test characterise-empty-cells {an empty cell list fails} -body {
    refused [whetau {characterise -cells {} -steps {}}]
} -result {1 1 {whetau: characterise: -cells is empty}}

test characterise-empty-steps {an empty step list fails} -body {
    refused [whetau {characterise -steps {}}]
} -result {1 1 {whetau: characterise: -steps is empty}}

test characterise-subset-default-out {a subset of steps without -out, or with -out at build/lib, fails} -body {
    set message "whetau: characterise: -steps delay capacitance leaves out part of the Liberty, so -out must name a folder other than [whetau::builddir lib tt_025C_1v80]"
    lmap arguments [list {characterise -steps {delay capacitance}} \
        [list characterise -steps {delay capacitance} -out [whetau::builddir lib tt_025C_1v80]]] {
        lassign [refused [whetau $arguments]] code clean output
        list $code $clean [string equal $output $message]
    }
} -result {{1 1 1} {1 1 1}}

test characterise-step-twice {a step named twice fails} -body {
    whetau::characterise::parse {-steps {delay delay capacitance constraint}}
} -returnCodes error -result {characterise: a step is named twice in -steps: delay delay capacitance constraint}

# A subset written where -out sends it, with its run folder removed after success.
test characterise-subset-out {-steps capacitance -out writes only there and keeps no run folder} -setup {
    set out [makeDirectory subset-out]
    set lib [whetau::builddir lib tt_025C_1v80 whetau_tt_025C_1v80.lib]
    set before [expr {[file exists $lib] ? [file mtime $lib] : "none"}]
} -body {
    set channel [open |[list [info nameofexecutable] $whetau characterise -steps capacitance -out $out -jobs 2 2>@1] r]
    set child [pid $channel]
    set output [read $channel]
    set code [catch {close $channel}]
    list $code [file exists [file join $out whetau_tt_025C_1v80.lib]] \
        [expr {([file exists $lib] ? [file mtime $lib] : "none") eq $before}] \
        [llength [glob -nocomplain -directory [whetau::builddir run] *-$child-*]] \
        [regexp -line {^capacitance window: input current integrated over the 50 ps input ramp of each edge$} \
            [whetau::read_file [file join $out whetau_tt_025C_1v80.report]]]
} -cleanup {
    removeDirectory subset-out
} -result {0 1 1 0 1}

# A stand-in ngspice that answers the version query and fails every deck. The -out folder is
# not made beforehand, and a run that writes nothing must not make it.
test characterise-failed-jobs-kept {a failed run names the folder that keeps the failed decks and logs, and makes no -out folder} -setup {
    set bin [makeDirectory fake-ngspice]
    set fake [file join $bin ngspice]
    whetau::write_atomic $fake "#!/bin/sh\nif \[ \"\$1\" = --version \]; then echo '** ngspice-45 stand-in'; exit 0; fi\necho 'Error: stand-in ngspice runs no deck'\nexit 1\n"
    file attributes $fake -permissions 0755
    set cache [makeDirectory failed-cache]
    set out [file join [configure -tmpdir] failed-out]
    file delete -force $out
} -body {
    lassign [whetau [list characterise -cells dfxtp_2 -steps capacitance -out $out] [list PATH $bin:$::env(PATH) WHETAU_CACHE $cache]] code output
    set folder ""
    regexp -line {kept in (\S+)$} $output -> folder
    list $code [regexp {2 of 2 jobs failed, nothing written} $output] \
        [llength [glob -nocomplain -directory $folder */*.sp]] [llength [glob -nocomplain -directory $folder */*.log]] \
        [file exists $out]
} -cleanup {
    catch {file delete -force $folder}
    removeDirectory fake-ngspice
    removeDirectory failed-cache
    file delete -force $out
} -result {1 1 2 2 0}

# MAKEFILE
# A stand-in tclsh on PATH prints the words each recipe passes, one a line, so make runs no
# characterisation.
set fake_tclsh [makeDirectory fake-tclsh]
whetau::write_atomic [file join $fake_tclsh tclsh] "#!/bin/sh\necho ARGV\nfor word in \"\$@\"; do printf '%s\\n' \"\$word\"; done\n"
file attributes [file join $fake_tclsh tclsh] -permissions 0755
set cache_targets {characterise sample release grids grids-check}

proc make_run {arguments} {
    set code [catch {exec env PATH=$::fake_tclsh:$::env(PATH) make -C $::whetau_root -s {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code $output]
}

# the value after -cache in the first command of the target
proc make_cache {target cache} {
    lassign [make_run [list $target CACHE=$cache]] code output
    set commands [lrange [split [string map [list ARGV\n \x01] $output] \x01] 1 end]
    set words [split [string trimright [lindex $commands 0] \n] \n]
    return [list $code [lindex $words [lsearch -exact $words -cache]+1]]
}

test make-cache-space {a CACHE with a space reaches -cache as one word in every target that passes it} -body {
    set path [file join [configure -tmpdir] {cache with space}]
    lmap target $cache_targets {
        lassign [make_cache $target $path] code value
        list $target $code [string equal $value $path]
    }
} -result {{characterise 0 1} {sample 0 1} {release 0 1} {grids 0 1} {grids-check 0 1}}

test make-cache-empty {an empty or blank CACHE stops make with a message that names CACHE} -body {
    set found {}
    foreach target $cache_targets {
        foreach value {{} { }} {
            lassign [make_run [list -n $target CACHE=$value]] code output
            lappend found [list $target $code [string match "*\*\*\* CACHE is empty*" $output] [string match *ARGV* $output]]
        }
    }
    lsort -unique $found
} -result {{characterise 1 1 0} {grids 1 1 0} {grids-check 1 1 0} {release 1 1 0} {sample 1 1 0}}

test make-cache-default {CACHE left out gives build/cache} -body {
    lassign [make_run sample] code output
    list $code [regexp -line {^-cache\nbuild/cache\n-out$} $output]
} -result {0 1}

# TRANSIENTS BY PLACE
# Two 3x3 tables with unequal counts: the first point, the four points of the first row and
# column, and the four inner points are summed apart.
set steps_a {{20 14 15} {16 10 11} {13 9 12}}
set steps_b {{18 12 16} {17 11 10} {15 8 9}}
set position_cells [dict create cell [dict create constraints [dict create {D CLK setup_rising} \
    [dict create rise_constraint_steps $steps_a fall_constraint_steps $steps_b]]]]

test by-position-sums {points and transients by place in the table, against the sums of the table entries} -body {
    whetau::characterise::by_position $position_cells
} -result {first {2 38} edge {8 118} inner {8 80}}

test by-position-garbled {a transient count that is not a number fails} -body {
    whetau::characterise::by_position [dict create cell [dict create constraints [dict create {D CLK setup_rising} \
        [dict create rise_constraint_steps {{20 x}}]]]]
} -returnCodes error -result {cell D CLK setup_rising rise_constraint: transient count 'x' is not a number}

# GRIDS AND THE OFF-GRID STEP
test characterise-bad-grids {a grids mode other than committed, kit or candidates fails} -body {
    refused [whetau {characterise -grids nokit}]
} -result {1 1 {whetau: characterise: -grids must be one of committed, kit, candidates, got 'nokit'}}

test characterise-offgrid-mode {an off-grid point list other than both or main fails before any job} -body {
    refused [whetau [list characterise -offgrid cross -out [makeDirectory offgrid-mode]]]
} -result {1 1 {whetau: characterise: -offgrid must be one of both, main, got 'cross'}}

test characterise-command-line-offgrid {the command line names the off-grid points only where they are not both diagonals} -body {
    list [whetau::characterise::command_line [whetau::characterise::parse {-cells dfxtp_2 -offgrid main}]] \
        [whetau::characterise::command_line [whetau::characterise::parse [list -cells dfxtp_2 -offgrid main -steps constraint -out [makeDirectory offgrid-line]]]]
} -result {{bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted -offgrid main} {bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted -steps constraint}}

test characterise-offgrid-alone {the off-grid step without the constraint step fails} -body {
    refused [whetau [list characterise -steps {delay offgrid} -out [makeDirectory offgrid-alone]]]
} -result {1 1 {whetau: characterise: -steps offgrid checks the constraint tables, so it needs the constraint step too}}

test characterise-command-line-grids {the command line names the grids only where they are not the committed ones} -body {
    list [whetau::characterise::command_line [whetau::characterise::parse {-cells dfxtp_2 -grids candidates}]] \
        [whetau::characterise::command_line [whetau::characterise::parse {-cells dfxtp_2}]]
} -result {{bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted -grids candidates} {bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted}}

# Two tables of dfxtp_2: the rise table misses by 3.2 ps at its last point and the fall table
# holds, so one miss is listed and the class lines name each worst.
proc offgrid_run {rise_error} {
    set rise [dict create points [list {0.1325 0.1325 1e-10 1.01e-10 1e-12} [list 1.335 1.335 2e-10 [expr {2e-10 + $rise_error}] $rise_error]]]
    dict set rise worst [lindex [dict get $rise points] [expr {abs($rise_error) > 1e-12 ? 1 : 0}]]
    set fall [dict create points {{0.1325 0.1325 -5e-11 -5.2e-11 -2e-12}} worst {0.1325 0.1325 -5e-11 -5.2e-11 -2e-12}]
    set checked [dict create {D CLK setup_rising} [dict create rise_constraint $rise fall_constraint $fall]]
    dict create options {-steps {constraint offgrid} -offgrid both} busy {} counts {} \
        cells [dict create sky130_fd_sc_hd__dfxtp_2 [dict create offgrid $checked]]
}

test offgrid-lines-miss {a table past the bound is counted and listed as left out} -body {
    set lines [whetau::characterise::offgrid_lines [offgrid_run 3.2e-12]]
    list [lindex $lines 0] [lsearch -inline -glob $lines "off-grid miss*"] [llength [lsearch -all -glob $lines "off-grid class *"]]
} -result {{off-grid check: 2 tables, 3 points, bound 3.00 ps, 1 tables miss} {off-grid miss, left out of the Liberty: sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint +3.20 ps at (1.335, 1.335) ns, direct 200.00 ps, lookup 203.20 ps} 2}

test offgrid-lines-inside {a table just inside the bound is not listed} -body {
    set lines [whetau::characterise::offgrid_lines [offgrid_run -2.99e-12]]
    list [lindex $lines 0] [lindex $lines end]
} -result {{off-grid check: 2 tables, 3 points, bound 3.00 ps, 0 tables miss} {off-grid misses: none}}

cleanupTests
