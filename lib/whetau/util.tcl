namespace eval whetau {
    namespace export fail
}

# errors carry the WHETAU code so that bin/whetau prints them without a stack trace
proc whetau::fail {message} {
    return -code error -errorcode {WHETAU} $message
}

# 17 significant digits, the form every time and value takes on its way into a deck
proc whetau::literal {value} {
    return [format %.16e $value]
}

proc whetau::root {} {
    return $whetau::root
}

proc whetau::builddir {args} {
    return [file join $whetau::root build {*}$args]
}

proc whetau::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        whetau::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc whetau::kit {} {
    if {[info exists ::env(WHETAU_KIT)] && $::env(WHETAU_KIT) ne ""} {
        return $::env(WHETAU_KIT)
    }
    return sky130A
}

proc whetau::kitdir {{kit ""}} {
    if {$kit eq ""} {
        set kit [whetau::kit]
    }
    set dir [file join [whetau::pdk_root] $kit]
    if {![file isdirectory [file join $dir libs.ref sky130_fd_sc_hd]]} {
        whetau::fail "kit $kit with sky130_fd_sc_hd not found under [whetau::pdk_root]"
    }
    return $dir
}

proc whetau::read_file {path} {
    if {![file readable $path]} {
        whetau::fail "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# written under a temporary name and renamed, so an interrupted run leaves no half file
proc whetau::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temp $path.tmp[pid]
    set f [open $temp w]
    puts -nonewline $f $text
    close $f
    file rename -force $temp $path
}

proc whetau::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}
