package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -notfile {} -testdir [file join $root tests] -tmpdir [file join $root build tests] -singleproc 1 {*}$argv

# runAllTests returns 1 when a file had a failing test or did not load
exit [runAllTests]
