source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [whetau::builddir tests release synth]
file delete -force $outdir

proc mapped {name liberty} {
    whetau::synth::run flops $liberty [file join $::outdir $name] $::corner
}

# THE FLOP DESIGN ON THE RELEASE LIBERTY

test synth-dfflibmap {dfflibmap maps the plain, reset and enable flops and the latch} -body {
    dict get [mapped dfflibmap [release_liberty]] mapped
} -result [dict create \$_DFFE_PP_ {sky130_fd_sc_hd__edfxtp_1 4} \$_DFF_PN0_ {sky130_fd_sc_hd__dfrtp_4 4} \
    \$_DFF_P_ {sky130_fd_sc_hd__dfxtp_2 7} \$_DLATCH_P_ {sky130_fd_sc_hd__dlxtp_1 4}]

# PLANTED LIBERTY FAULTS

test synth-without-dfxtp {a copy without dfxtp_2 leaves the plain flops unmapped} -body {
    mapped without_dfxtp [copy_of without_dfxtp {without_cell sky130_fd_sc_hd__dfxtp_2}]
} -returnCodes error -match glob -result {mapped netlist: unmapped flop $_DFF_P_ (*0 instances of sky130_fd_sc_hd__dfxtp_2, expected 7}

test synth-without-dfrtp {a copy without dfrtp_4 leaves the reset register unmapped} -body {
    mapped without_dfrtp [copy_of without_dfrtp {without_cell sky130_fd_sc_hd__dfrtp_4}]
} -returnCodes error -match glob -result {mapped netlist: unmapped flop $_DFF_PN0_ (cleared_reg*0 instances of sky130_fd_sc_hd__dfrtp_4, expected 4}

test synth-without-edfxtp {a copy without edfxtp_1 leaves the enable register unmapped} -body {
    mapped without_edfxtp [copy_of without_edfxtp {without_cell sky130_fd_sc_hd__edfxtp_1}]
} -returnCodes error -match glob -result {mapped netlist: unmapped flop $_DFFE_PP_ (*0 instances of sky130_fd_sc_hd__edfxtp_1, expected 4}

test synth-clear-polarity {a clear of the wrong polarity is not mended with an inverter} -body {
    mapped clear_polarity [copy_of clear_polarity {string map {{clear : "!RESET_B";} {clear : "RESET_B";}}}]
} -returnCodes error -match glob -result {mapped netlist: unmapped flop $_DFF_PN0_ *}

test synth-without-dlxtp {a copy without dlxtp_1 leaves the latch stage unmapped} -body {
    mapped without_dlxtp [copy_of without_dlxtp {without_cell sky130_fd_sc_hd__dlxtp_1}]
} -returnCodes error -match glob -result {mapped netlist: unmapped flop $_DLATCH_P_ (*0 instances of sky130_fd_sc_hd__dlxtp_1, expected 4}

test synth-enable-polarity {a latch enable of the wrong polarity is not mended with an inverter} -body {
    mapped enable_polarity [copy_of enable_polarity {string map {{enable : "GATE";} {enable : "!GATE";}}}]
} -returnCodes error -match glob -result {mapped netlist: unmapped flop $_DLATCH_P_ *}

test synth-without-sdfxtp {a copy without the scan flop fails in Yosys and names the cell} -body {
    mapped without_sdfxtp [copy_of without_sdfxtp {without_cell sky130_fd_sc_hd__sdfxtp_1}]
} -returnCodes error -match glob -result {yosys failed on *unknown module 'sky130_fd_sc_hd__sdfxtp_1'*. Our Liberty lacks sky130_fd_sc_hd__sdfxtp_1, which the design instantiates: run make characterise first}

cleanupTests
