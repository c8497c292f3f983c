source [file join [file dirname [info script]] common.tcl]
source [file join $::whetau_root synth synth.tcl]

set cases [file join $::whetau_root tests cases synth]
set outdir [whetau::builddir tests synth]
file delete -force $outdir
set kit [whetau::synth::kit_cells [whetau::corner::kit_liberty tt_025C_1v80]]
set small_expected {sky130_fd_sc_hd__dfxtp_2 1 sky130_fd_sc_hd__sdfxtp_1 1}

source [file join $::whetau_root tests liberty_edit.tcl]

# a copy of the sample Liberty under build/tests/synth, after an edit that must change it
proc copy_of {name edit} {
    edited_liberty [whetau::synth::require [whetau::synth::liberty sample] sample] $::outdir $name $edit
}

proc mapped {name liberty {design sample}} {
    whetau::synth::run $design $liberty [file join $::outdir $name]
}

# a copy of the small case netlist after string map pairs
proc small_with {name pairs} {
    set text [whetau::read_file [file join $::cases small.v]]
    set edited [string map $pairs $text]
    if {$edited eq $text} {
        error "the map of $name left the netlist as it was"
    }
    set path [file join $::outdir $name.v]
    whetau::write_atomic $path $edited
    return $path
}

proc log_with {name pairs} {
    set text [whetau::read_file [file join $::cases yosys_log.txt]]
    set edited [string map $pairs $text]
    if {$edited eq $text} {
        error "the map of $name left the log as it was"
    }
    set path [file join $::outdir $name.log]
    whetau::write_atomic $path $edited
    return $path
}

# THE DESIGNS

test synth-every-cell {the flop design holds every cell of the cell table} -body {
    lsort [dict keys [whetau::synth::expected flops]]
} -result [lsort [whetau::cells::names]]

test synth-sample-cells {the sample design holds only the cells of the CI sample} -body {
    lsort [dict keys [whetau::synth::expected sample]]
} -result {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dlclkp_2}

test synth-default-liberty {each design reads the Liberty its make target writes} -body {
    lmap design {flops sample} {
        list [whetau::synth::liberty $design] [dict get [whetau::synth::design $design] make]
    }
} -result [list [list [whetau::builddir lib tt_025C_1v80 whetau_tt_025C_1v80.lib] characterise] \
    [list [whetau::builddir sample tt_025C_1v80 whetau_tt_025C_1v80.lib] sample]]

test synth-unknown-design {a design name that is not in the table fails with the known names} -body {
    whetau::synth::design latches
} -returnCodes error -result {unknown design 'latches' (known: flops, sample)}

# THE SAMPLE ON ITS LIBERTY

test synth-mapped {every flop and latch maps to our cells in the expected numbers} -body {
    dict get [mapped ours [whetau::synth::liberty sample]] counts
} -result [dict create {*}[whetau::synth::expected sample]]

test synth-sample-dfflibmap {dfflibmap maps the plain flops} -body {
    dict get [mapped dfflibmap [whetau::synth::liberty sample]] mapped
} -result [dict create \$_DFF_P_ {sky130_fd_sc_hd__dfxtp_2 11}]

test synth-netlist-cells {the written netlist holds no internal cell, only our cells and kit logic} -body {
    set netlist [dict get [mapped netlist [whetau::synth::liberty sample]] netlist]
    set kinds {}
    foreach cell [whetau::synth::netlist_cells $netlist] {
        set type [lindex $cell 1]
        if {[string match {$*} $type]} {
            dict lappend kinds internal $type
        } elseif {[dict exists [whetau::synth::expected sample] $type]} {
            dict incr kinds ours
        } elseif {[dict get $kit cells $type sequential]} {
            dict lappend kinds kit_flop $type
        } else {
            dict set kinds kit_logic 1
        }
    }
    list [dict exists $kinds internal] [dict exists $kinds kit_flop] [dict get $kinds ours] [dict exists $kinds kit_logic]
} -result {0 0 12 1}

test synth-command-sample {the command line maps the sample design on its default Liberty} -body {
    set output [exec [info nameofexecutable] [file join $::whetau_root synth synth.tcl] -design sample \
        -out [file join $outdir command_sample] 2>@1]
    lsearch -all -inline [split $output \n] {mapped: *}
} -result {{mapped: 11 sky130_fd_sc_hd__dfxtp_2} {mapped: 1 sky130_fd_sc_hd__dlclkp_2}}

# PLANTED LIBERTY FAULTS

test synth-without-dfxtp {a copy without dfxtp_2 holds no cell that dfflibmap can map to} -body {
    mapped without_dfxtp [copy_of without_dfxtp {without_cell sky130_fd_sc_hd__dfxtp_2}]
} -returnCodes error -match glob -result {yosys log */without_dfxtp/yosys.log: dfflibmap mapped no cell}

test synth-without-dlclkp {a copy without the clock gate fails in Yosys and names the cell} -body {
    mapped without_dlclkp [copy_of without_dlclkp {without_cell sky130_fd_sc_hd__dlclkp_2}]
} -returnCodes error -match glob -result {yosys failed on *unknown module 'sky130_fd_sc_hd__dlclkp_2'*. Our Liberty lacks sky130_fd_sc_hd__dlclkp_2, which the design instantiates: run make sample first}

test synth-missing-liberty {a missing Liberty of the flop design asks for make characterise} -body {
    mapped missing [file join $outdir no_such.lib] flops
} -returnCodes error -match glob -result {our Liberty */no_such.lib is missing: run make characterise first}

test synth-missing-sample-liberty {a missing Liberty of the sample design asks for make sample} -body {
    mapped missing_sample [file join $outdir no_such.lib]
} -returnCodes error -match glob -result {our Liberty */no_such.lib is missing: run make sample first}

test synth-garbled-liberty {a Liberty cut short fails in Yosys} -body {
    mapped garbled [copy_of garbled {apply {text {string range $text 0 [expr {[string length $text] / 2}]}}}]
} -returnCodes error -match glob -result {yosys failed on *garbled.lib: ERROR: *}

test synth-folder-liberty {a folder given as the Liberty fails} -body {
    mapped folder $outdir
} -returnCodes error -match glob -result {cannot read our Liberty *}

test synth-command-missing {the command line fails with the make characterise hint} -body {
    set code [catch {exec [info nameofexecutable] [file join $::whetau_root synth synth.tcl] \
        -liberty [file join $outdir no_such.lib] -out [file join $outdir command] 2>@1} output]
    list $code [string match "synth: our Liberty *no_such.lib is missing: run make characterise first*" $output]
} -result {1 1}

test synth-command-sample-missing {the command line with the sample design fails with the make sample hint} -body {
    set code [catch {exec [info nameofexecutable] [file join $::whetau_root synth synth.tcl] -design sample \
        -liberty [file join $outdir no_such.lib] -out [file join $outdir command] 2>@1} output]
    list $code [string match "synth: our Liberty *no_such.lib is missing: run make sample first*" $output]
} -result {1 1}

test synth-command-unknown-design {the command line fails on a design that is not in the table} -body {
    set code [catch {exec [info nameofexecutable] [file join $::whetau_root synth synth.tcl] -design latches \
        -out [file join $outdir command] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {synth: unknown design 'latches' (known: flops, sample)}}

test synth-no-yosys {a run without yosys on the PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory empty_path]
} -body {
    mapped no_yosys [whetau::synth::liberty sample]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {yosys failed on *: couldn't execute "yosys": no such file or directory (log *)}

# NETLIST

test netlist-small {instances, escaped names and assigns of the small case} -body {
    whetau::synth::netlist_cells [file join $cases small.v]
} -result [list {_1_ sky130_fd_sc_hd__nand2_1} {_2_ sky130_fd_sc_hd__dfxtp_2} [list {chain[0].stage} sky130_fd_sc_hd__sdfxtp_1]]

test netlist-small-passes {the small case has exactly its expected cells} -body {
    whetau::synth::check_cells [whetau::synth::netlist_cells [file join $cases small.v]] $kit $small_expected
} -result [dict create {*}$small_expected]

test netlist-unmapped-flop {one internal flop fails as unmapped} -body {
    set path [small_with unmapped_flop {{sky130_fd_sc_hd__dfxtp_2 _2_ (} {\$_DFF_P_  _2_ /* _5_ */ (}}]
    whetau::synth::check_cells [whetau::synth::netlist_cells $path] $kit $small_expected
} -returnCodes error -result {mapped netlist: unmapped flop $_DFF_P_ (_2_); 0 instances of sky130_fd_sc_hd__dfxtp_2, expected 1}

test netlist-unmapped-coarse {a coarse $adff written with parameters fails as unmapped} -body {
    set path [small_with unmapped_coarse {{  sky130_fd_sc_hd__dfxtp_2 _2_ (} "  \\\$adff  #(\n    .WIDTH(32'd1)\n  ) _2_ /* _5_ */ ("}]
    whetau::synth::check_cells [whetau::synth::netlist_cells $path] $kit $small_expected
} -returnCodes error -result {mapped netlist: unmapped flop $adff (_2_); 0 instances of sky130_fd_sc_hd__dfxtp_2, expected 1}

test netlist-unmapped-logic {an internal gate fails as an unmapped cell} -body {
    set path [small_with unmapped_logic {sky130_fd_sc_hd__nand2_1 {\$_NAND_ }}]
    whetau::synth::check_cells [whetau::synth::netlist_cells $path] $kit $small_expected
} -returnCodes error -result {mapped netlist: unmapped cell $_NAND_ (_1_)}

test netlist-kit-flop {a flop mapped to a kit cell fails} -body {
    set path [small_with kit_flop {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfxtp_1}]
    whetau::synth::check_cells [whetau::synth::netlist_cells $path] $kit $small_expected
} -returnCodes error -result {mapped netlist: flop or latch mapped to the kit's sky130_fd_sc_hd__dfxtp_1 (_2_), not ours; 0 instances of sky130_fd_sc_hd__dfxtp_2, expected 1}

test netlist-kit-clock-gate {a kit clock gate counts as a foreign sequential cell} -body {
    set path [small_with kit_gate {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dlclkp_1}]
    whetau::synth::check_cells [whetau::synth::netlist_cells $path] $kit $small_expected
} -returnCodes error -result {mapped netlist: flop or latch mapped to the kit's sky130_fd_sc_hd__dlclkp_1 (_1_), not ours}

test netlist-unknown-cell {a cell that is neither ours nor the kit's fails} -body {
    set path [small_with unknown_cell {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_9}]
    whetau::synth::check_cells [whetau::synth::netlist_cells $path] $kit $small_expected
} -returnCodes error -result {mapped netlist: cell sky130_fd_sc_hd__dfxtp_9 (_1_) is neither ours nor the kit's}

test netlist-one-short {one instance fewer than expected fails} -body {
    whetau::synth::check_cells [whetau::synth::netlist_cells [file join $cases small.v]] $kit \
        {sky130_fd_sc_hd__dfxtp_2 2 sky130_fd_sc_hd__sdfxtp_1 1}
} -returnCodes error -result {mapped netlist: 1 instances of sky130_fd_sc_hd__dfxtp_2, expected 2}

test netlist-one-over {one instance more than expected fails} -body {
    whetau::synth::check_cells [whetau::synth::netlist_cells [file join $cases small.v]] $kit \
        {sky130_fd_sc_hd__dfxtp_2 0 sky130_fd_sc_hd__sdfxtp_1 1}
} -returnCodes error -result {mapped netlist: 1 instances of sky130_fd_sc_hd__dfxtp_2, expected 0}

test netlist-unparsed-line {a behavioural line fails with its number} -body {
    whetau::synth::netlist_cells [small_with behavioural {{  assign scan} "  reg held;\n  assign scan"}]
} -returnCodes error -match glob -result {netlist *behavioural.v line 31 does not parse:   reg held;}

test netlist-unclosed {a netlist that ends inside its module fails} -body {
    whetau::synth::netlist_cells [small_with unclosed {endmodule {}}]
} -returnCodes error -match glob -result {netlist *unclosed.v ends inside a module}

test netlist-two-modules {a netlist of two modules fails} -body {
    whetau::synth::netlist_cells [small_with two_modules {endmodule "endmodule\nmodule other(a);\n  input a;\n  wire a;\nendmodule"}]
} -returnCodes error -match glob -result {netlist *two_modules.v holds 2 modules, not one}

test netlist-missing {a missing netlist fails} -body {
    whetau::synth::netlist_cells [file join $outdir no_such.v]
} -returnCodes error -match glob -result {cannot read *no_such.v}

# YOSYS LOG

test log-mapped {the dfflibmap lines of the case log} -body {
    whetau::synth::check_log [file join $cases yosys_log.txt]
} -result [dict create {$_DFF_P_} {sky130_fd_sc_hd__dfxtp_2 2}]

test log-warning {a Yosys warning fails} -body {
    whetau::synth::check_log [log_with warning {{End of script.} "Warning: Replacing memory \\mem with list of registers.\nEnd of script."}]
} -returnCodes error -match glob -result {yosys log *warning.log: Warning: Replacing memory *}

test log-other-abc-warning {an ABC warning other than its two notes fails} -body {
    whetau::synth::check_log [log_with abc {{The network is combinational} {The network is sequential}}]
} -returnCodes error -match glob -result {yosys log *abc.log: ABC: Warning: The network is sequential *}

test log-slang-warning {a read_slang summary with one warning fails} -body {
    whetau::synth::check_log [log_with slang {{0 errors, 0 warnings} {0 errors, 1 warnings}}]
} -returnCodes error -match glob -result {yosys log *slang.log: Build succeeded: 0 errors, 1 warnings}

test log-no-dfflibmap {a log without the dfflibmap pass fails} -body {
    whetau::synth::check_log [log_with no_dfflibmap {{Executing DFFLIBMAP pass} {Executing OPT pass}}]
} -returnCodes error -match glob -result {yosys log *no_dfflibmap.log: dfflibmap did not run}

test log-nothing-mapped {a dfflibmap pass that mapped nothing fails} -body {
    whetau::synth::check_log [log_with nothing {{  mapped 2 $_DFF_P_ cells to \sky130_fd_sc_hd__dfxtp_2 cells.} {}}]
} -returnCodes error -match glob -result {yosys log *nothing.log: dfflibmap mapped no cell}

# KIT CELLS

test kit-sequential {flops, latches and clock gates of the kit are sequential, logic is not} -body {
    lmap name {dfxtp_1 dfrtp_1 sdfxtp_1 dlxtp_1 dlclkp_1 sdlclkp_1 inv_1 nand2_1 xor2_1 fa_1 conb_1} {
        dict get $kit cells sky130_fd_sc_hd__$name sequential
    }
} -result {1 1 1 1 1 1 0 0 0 0 0}

test kit-subset {a subset holds the kit header and exactly the named cells} -body {
    set text [whetau::synth::kit_subset $kit {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1}]
    list [regexp -all {\n\s*cell \("} $text] [regexp {cell \("sky130_fd_sc_hd__nand2_1"\)} $text] \
        [regexp {library \("sky130_fd_sc_hd__tt_025C_1v80"\)} $text] \
        [expr {[regexp -all "\{" $text] == [regexp -all "\}" $text]}] [string index [string trim $text] end]
} -result [list 2 1 1 1 "\}"]

test kit-subset-unknown {a subset of a cell the kit lacks fails} -body {
    whetau::synth::kit_subset $kit {sky130_fd_sc_hd__dfxtp_9}
} -returnCodes error -result {cell sky130_fd_sc_hd__dfxtp_9 is not in the kit Liberty}

test kit-no-cells {a Liberty without cell groups fails} -body {
    whetau::synth::kit_cells [file join $cases nocell.lib]
} -returnCodes error -match glob -result {kit Liberty *nocell.lib holds no cell group}

test kit-unbalanced {a cell group that does not close before the next cell fails} -body {
    whetau::synth::kit_cells [file join $cases unbalanced.lib]
} -returnCodes error -match glob -result {kit Liberty *unbalanced.lib: the group of cell first_cell does not close before the next cell}

test library-name {the library name is read from the head of a Liberty} -body {
    whetau::synth::library_name [file join $cases nocell.lib]
} -result nocell

test library-name-missing {a file without a library group fails} -body {
    whetau::synth::library_name [file join $cases small.v]
} -returnCodes error -match glob -result {Liberty *small.v: no library group in its first 4096 characters}

cleanupTests
