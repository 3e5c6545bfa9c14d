package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests returns 1 when a file had a failing test or did not load
exit [runAllTests]
