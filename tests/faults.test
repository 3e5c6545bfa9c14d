package require tcltest
namespace import tcltest::*

namespace eval faults {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the files that a patch changes, from its +++ lines
    proc targets {patch} {
        set file [open $patch]
        set text [read $file]
        close $file
        set names {}
        foreach {- name} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
            lappend names $name
        }
        return $names
    }

    # Applies a patch to a copy of the files it names and returns patch's
    # exit status and output, so a patch that no longer fits its files shows.
    proc apply {patch place} {
        variable root
        file delete -force $place
        foreach name [targets $patch] {
            file mkdir [file join $place [file dirname $name]]
            file copy [file join $root $name] [file join $place $name]
        }
        set status [catch {exec patch -d $place -p1 --forward --batch --fuzz=0 -i [file normalize $patch] 2>@1} output]
        return [list $status $output]
    }
}

test faults-latch-missized-applies "the latch_missized patch applies to the committed files" -body {
    lindex [faults::apply [file join $faults::root tests faults latch_missized.patch] [file join [temporaryDirectory] fault_latch]] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] fault_latch]
} -result 0

test faults-latch-missized-length "the patched copy draws MB3 alone at 0.72 um, in the schematic and the layout" -body {
    set place [file join [temporaryDirectory] fault_latch]
    faults::apply [file join $faults::root tests faults latch_missized.patch] $place
    set lines {}
    foreach name {xschem/tdc_latch_sch.tcl layout/tdc_latch.tcl} {
        set file [open [file join $place $name]]
        lappend lines [regexp -all -line {MB3 .*latch_missized_l} [read $file]]
        close $file
    }
    set file [open [file join $place sizing tdc16.tcl]]
    lappend lines [regexp -line {^set latch_missized_l 0\.72$} [read $file]]
    close $file
    set lines
} -cleanup {
    file delete -force [file join [temporaryDirectory] fault_latch]
} -result {1 1 1}

test faults-latch-missized-header "the patch says in its first line that it is a deliberate test bug" -body {
    set file [open [file join $faults::root tests faults latch_missized.patch]]
    gets $file line
    close $file
    string match "deliberate test bug:*" $line
} -result 1

test faults-stale-fails "a patch whose context is gone does not apply" -body {
    set place [file join [temporaryDirectory] fault_stale]
    set patch [file join [temporaryDirectory] stale.patch]
    set file [open [file join $faults::root tests faults latch_missized.patch]]
    set text [string map {"set latch_foot_w 0.50" "set latch_foot_w 0.55"} [read $file]]
    close $file
    set file [open $patch w]
    puts -nonewline $file $text
    close $file
    expr {[lindex [faults::apply $patch $place] 0] != 0}
} -cleanup {
    file delete -force $place $patch
} -result 1

test faults-unit-half-width-applies "the unit_half_width patch applies to the committed files" -body {
    lindex [faults::apply [file join $faults::root tests faults unit_half_width.patch] [file join [temporaryDirectory] fault_unit]] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] fault_unit]
} -result 0

cleanupTests
