namespace eval whetau::cache {
    variable digests {}     ;# {path size mtime} -> sha256
    variable scans {}       ;# {path size mtime section} -> references
    variable version ""
    variable folder ""      ;# set by -cache
}

proc whetau::cache::dir {} {
    variable folder
    if {$folder ne ""} {
        return $folder
    }
    if {[info exists ::env(WHETAU_CACHE)] && $::env(WHETAU_CACHE) ne ""} {
        return $::env(WHETAU_CACHE)
    }
    return [whetau::builddir cache]
}

# HASHING

proc whetau::cache::hash {text} {
    if {[catch {exec sha256sum << $text} output]} {
        whetau::fail "sha256sum failed: $output"
    }
    return [lindex $output 0]
}

proc whetau::cache::digest {path} {
    variable digests
    set path [file normalize $path]
    if {![file isfile $path]} {
        whetau::fail "cannot digest $path: no such file"
    }
    file stat $path stat
    set memo [list $path $stat(size) $stat(mtime)]
    if {[dict exists $digests $memo]} {
        return [dict get $digests $memo]
    }
    if {[catch {exec sha256sum -- $path} output]} {
        whetau::fail "sha256sum failed on $path: $output"
    }
    # sha256sum puts a backslash before the digest when the name holds a backslash or newline
    if {![regexp {^\\?([0-9a-f]{64})\s} $output -> sum]} {
        whetau::fail "sha256sum gave no digest for $path: $output"
    }
    dict set digests $memo $sum
    return $sum
}

proc whetau::cache::ngspice_version {} {
    variable version
    if {$version ne ""} {
        return $version
    }
    if {[catch {exec ngspice --version 2>@1} output]} {
        whetau::fail "ngspice --version failed: $output"
    }
    foreach line [split $output \n] {
        if {[string match *ngspice-* $line]} {
            set version [string trim $line]
            return $version
        }
    }
    whetau::fail "ngspice --version printed no line with ngspice-: $output"
}

# CLOSURE

# Only the .include and .lib lines inside the wanted section are returned, as
# {name section} pairs with the name still relative. With section "" the text
# must hold no section block, because a one-word .lib there is more likely a
# call that lost its section name than a block to skip.
proc whetau::cache::references {text section source} {
    set references {}
    set inside ""
    set found 0
    foreach line [regexp -all -inline -line -nocase {^\s*\.(?:inc|include|lib|endl)(?:\s.*)?$} $text] {
        set line [string trim $line]
        if {[regexp -nocase {^\.endl\M} $line]} {
            set inside ""
            continue
        }
        if {[regexp -nocase {^\.lib\s+([^\s"']+)$} $line -> name]} {
            if {$section eq ""} {
                whetau::fail "'$line' in $source names no section"
            }
            set inside $name
            if {[string equal -nocase $name $section]} {
                set found 1
            }
            continue
        }
        if {$section ne "" && ![string equal -nocase $inside $section]} {
            continue
        }
        set file {(?:"([^"]*)"|'([^']*)'|([^\s"']+))}
        if {[regexp -nocase "^\\.inc(?:lude)?\\s+$file\\s*\$" $line -> a b c]} {
            lappend references [list $a$b$c ""]
        } elseif {[regexp -nocase "^\\.lib\\s+$file\\s+(\\S+)\\s*\$" $line -> a b c name]} {
            lappend references [list $a$b$c $name]
        } else {
            whetau::fail "cannot read the file name in '$line' in $source"
        }
    }
    if {$section ne "" && !$found} {
        whetau::fail "section $section not found in $source"
    }
    return $references
}

proc whetau::cache::file_references {path section} {
    variable scans
    file stat $path stat
    set memo [list $path $stat(size) $stat(mtime) $section]
    if {![dict exists $scans $memo]} {
        dict set scans $memo [whetau::cache::references [whetau::read_file $path] $section $path]
    }
    return [dict get $scans $memo]
}

proc whetau::cache::closure {text} {
    set files [dict create]
    set seen [dict create]
    set pending {}
    foreach reference [whetau::cache::references $text "" "the deck text"] {
        lappend pending [list {*}$reference [pwd] "the deck text"]
    }
    while {[llength $pending]} {
        set pending [lassign $pending next]
        lassign $next name section folder source
        set path [file normalize [file join $folder $name]]
        if {![file isfile $path]} {
            whetau::fail "included file $path (named in $source) does not exist"
        }
        dict set files $path 1
        if {[dict exists $seen [list $path $section]]} {
            continue
        }
        dict set seen [list $path $section] 1
        foreach reference [whetau::cache::file_references $path $section] {
            lappend pending [list {*}$reference [file dirname $path] $path]
        }
    }
    return [lsort [dict keys $files]]
}

# KEY

proc whetau::cache::key {text} {
    set material "deck [string length $text]\n$text\nngspice [whetau::cache::ngspice_version]\n"
    foreach path [whetau::cache::closure $text] {
        append material "file [list $path] [whetau::cache::digest $path]\n"
    }
    return [whetau::cache::hash $material]
}

# STORE

proc whetau::cache::entry {key} {
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        whetau::fail "cache key '$key' is not 64 hex digits"
    }
    return [file join [whetau::cache::dir] [string range $key 0 1] $key]
}

proc whetau::cache::remove {key reason} {
    set path [whetau::cache::entry $key]
    puts stderr "cache: removed $path ($reason)"
    file delete -- $path
}

# An entry is one "name value" line per figure and a last line "sha256 DIGEST" of the figure
# lines as written. A damaged value can still parse as a number, so the digest is checked on each
# read and an entry that fails it is removed as a miss.
proc whetau::cache::get {key} {
    set path [whetau::cache::entry $key]
    if {![file exists $path]} {
        return ""
    }
    set lines [split [whetau::read_file $path] \n]
    set figures [dict create]
    set seal 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq ""} {
            continue
        }
        if {$seal} {
            whetau::cache::remove $key "line $number after the digest line"
            return ""
        }
        if {[string match "sha256 *" $line]} {
            set seal $number
            continue
        }
        if {![regexp {^(\S+) (\S+)$} $line -> name value] || ![whetau::is_number $value]
                || [dict exists $figures $name]} {
            whetau::cache::remove $key "garbled line $number: $line"
            return ""
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        whetau::cache::remove $key "no figures"
        return ""
    }

    # digest line
    if {!$seal} {
        whetau::cache::remove $key "no digest line"
        return ""
    }
    set line [lindex $lines $seal-1]
    if {![regexp {^sha256 ([0-9a-f]{64})$} $line -> stored]} {
        whetau::cache::remove $key "garbled digest line $seal: $line"
        return ""
    }
    set body [join [lrange $lines 0 $seal-2] \n]\n
    if {[whetau::cache::hash $body] ne $stored} {
        whetau::cache::remove $key "digest mismatch"
        return ""
    }
    return $figures
}

proc whetau::cache::put {key figures} {
    set path [whetau::cache::entry $key]
    if {[catch {dict size $figures} size] || $size == 0} {
        whetau::fail "cache entry $key: figures must be a non-empty dict, got '$figures'"
    }
    set text ""
    dict for {name value} $figures {
        if {![regexp {^\S+$} $name] || $name eq "sha256" || ![whetau::is_number $value]} {
            whetau::fail "cache entry $key: figure '$name' = '$value' cannot be stored"
        }
        append text "$name $value\n"
    }
    whetau::write_atomic $path "${text}sha256 [whetau::cache::hash $text]\n"
}
