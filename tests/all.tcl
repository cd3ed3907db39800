# ==============================================================================
# all.tcl -- runs every tcltest file under tests
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set folder [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $folder *.test]] == 0} {
    puts stderr "no test files in $folder"
    exit 1
}

# runAllTests returns 1 when any test failed.
configure -testdir $folder -singleproc 1 {*}$argv
if {[runAllTests]} {
    exit 1
}
