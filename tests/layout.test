package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Builds the latch in a copy of the generators and the Makefile, first with
# the committed sizing, then again after the sizing file is replaced.
# Returns the status of the second make and whether a GDS is left.
proc rebuild_with {sizing} {
    set place [file join [temporaryDirectory] layout_case]
    file delete -force $place
    file mkdir $place
    foreach item {Makefile layout sizing} {
        file copy [file join $::root $item] $place
    }
    exec make -C $place build/gds/tdc_latch.gds
    set target [file join $place sizing tdc16.tcl]
    file copy -force $sizing $target
    file mtime $target [expr {[clock seconds] + 2}]
    set status [catch {exec make -C $place build/gds/tdc_latch.gds 2>@1} output]
    set built [file exists [file join $place build gds tdc_latch.gds]]
    file delete -force $place
    list $status $built
}

test layout-sizing-incomplete "a generator that stops on a missing size fails the build and leaves no stale GDS" -body {
    rebuild_with [file join $root tests cases sizing no_unit_w.tcl]
} -result {1 0}

cleanupTests
