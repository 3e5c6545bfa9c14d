package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]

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

# Builds the latch from a copy of its generator in which each named case
# file replaces the command that sets the same variable. Returns the status
# of make, whether a GDS is left and the Magic log.
proc latch_with {args} {
    set place [file join [temporaryDirectory] latch_case]
    file delete -force $place
    file mkdir $place
    foreach item {Makefile layout sizing} {
        file copy [file join $::root $item] $place
    }
    set generator [file join $place layout tdc_latch.tcl]
    set channel [open $generator]
    set text [read $channel]
    close $channel
    foreach name $args {
        set channel [open [file join $::cases $name]]
        set replacement [string trimright [read $channel]]
        close $channel
        set text [replace_set $text $replacement]
    }
    set channel [open $generator w]
    puts -nonewline $channel $text
    close $channel

    set status [catch {exec make -C $place build/gds/tdc_latch.gds 2>@1} output]
    set built [file exists [file join $place build gds tdc_latch.gds]]
    set log [file join $place build gds tdc_latch.magic.log]
    set text ""
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    file delete -force $place
    list $status $built $text
}

# swaps the whole command that sets the replacement's variable
proc replace_set {text replacement} {
    if {![regexp {^set (\S+) } $replacement -> name]} {
        error "the case sets no variable"
    }
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^set $name "]
    if {$first < 0} {
        error "the generator does not set $name"
    }
    set last $first
    while {![info complete [join [lrange $lines $first $last] \n]]} {
        if {[incr last] >= [llength $lines]} {
            error "the command that sets $name never closes"
        }
    }
    join [lreplace $lines $first $last {*}[split $replacement \n]] \n
}

# metal of each matched net from the log, metal1 plus metal2
proc matched_metal {log} {
    set metal {}
    foreach {-> net metal1 metal2} [regexp -all -inline {equal metal (\S+): metal1 ([0-9.]+) um, metal2 ([0-9.]+) um} $log] {
        dict set metal $net [format %.3f [expr {$metal1 + $metal2}]]
    }
    return $metal
}

proc drc_count {log} {
    if {![regexp {magic drc: (\d+) errors} $log -> count]} {
        return none
    }
    return $count
}

proc pairs_equal {metal pairs} {
    set result {}
    foreach pair $pairs {
        lassign $pair first second
        lappend result $first $second [expr {[dict get $metal $first] == [dict get $metal $second]}]
    }
    return $result
}

test layout-sizing-incomplete "a generator that stops on a missing size fails the build and leaves no stale GDS" -body {
    rebuild_with [file join $root tests cases sizing no_unit_w.tcl]
} -result {1 0}

test layout-latch-matched "the latch is clean in Magic and every matched pair carries equal metal" -body {
    lassign [latch_with] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2} {H1 H2} {C D}}]
} -result {0 1 0 {G1 G2 1 H1 H2 1 C D 1}}

test layout-latch-pair-order "the shorter net of a pair is lengthened in either order of the pair" -body {
    lassign [latch_with] status built log
    set committed [matched_metal $log]
    lassign [latch_with pairs_reversed.tcl] status built log
    set reversed [matched_metal $log]
    list $status [pairs_equal $reversed {{G1 G2} {H1 H2} {C D}}] [expr {[dict get $committed C] == [dict get $reversed C]}]
} -result {0 {G1 G2 1 H1 H2 1 C D 1} 1}

test layout-latch-space-limit "two nets exactly metal2 space apart may share a track" -body {
    lassign [latch_with tracks_shared.tcl space_limit.tcl] status built log
    list $status $built [drc_count $log]
} -result {0 1 0}

test layout-latch-space-past "two nets 5 nm closer than metal2 space on one track fail the build" -body {
    lassign [latch_with tracks_shared.tcl space_past.tcl] status built log
    list $status $built [regexp {H2 and RN share a track} $log]
} -result {1 0 1}

test layout-latch-room-limit "a shorter track with just the room to match is lengthened" -body {
    lassign [latch_with tracks_no_room.tcl room_limit.tcl] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{C D}}]
} -result {0 1 0 {C D 1}}

test layout-latch-room-past "a shorter track 15 nm short of the room to match fails the build" -body {
    lassign [latch_with tracks_no_room.tcl room_past.tcl] status built log
    list $status $built [regexp {C would need [0-9.]+ um more track to match C D, and its track has no room} $log]
} -result {1 0 1}

test layout-latch-no-track "a net with no track fails the build" -body {
    lassign [latch_with tracks_no_foot.tcl] status built log
    list $status $built [regexp {net F has no track} $log]
} -result {1 0 1}

cleanupTests
