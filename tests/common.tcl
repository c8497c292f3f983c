package require tcltest
namespace import ::tcltest::*
set ::whetau_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::whetau_root lib]
package require whetau
configure -verbose e

# scratch files of makeFile and makeDirectory go under build/, never into the source tree
file mkdir [file join $::whetau_root build tmp]
configure -tmpdir [file join $::whetau_root build tmp]
