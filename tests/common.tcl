package require tcltest
namespace import ::tcltest::*
set ::whetau_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::whetau_root lib]
package require whetau
configure -verbose e

# scratch files of makeFile and makeDirectory go under build/, never into the source tree, in a
# folder of each test file, because tests/all.tcl runs some files side by side
set scratch_root [file join $::whetau_root build tmp [file tail [file dirname [file normalize $::argv0]]]-[file rootname [file tail $::argv0]]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
