# Magic runs this at the Tcl prompt, where a failed command is only printed. Errors
# are caught and turned into a non-zero exit so that the caller sees them.
if {[catch {
    cd $::env(WHETAU_WORK)
    drc off
    load $::env(WHETAU_LAYOUT) -dereference
    extract do local
    extract all

    # C-only, every capacitance kept
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $::env(WHETAU_OUTPUT)
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
