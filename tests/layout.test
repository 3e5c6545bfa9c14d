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
# file replaces the command that sets the same variable. A leading -sizing
# FILE appends that case file to the copy of the sizing file. Returns the
# status of make, whether a GDS is left and the Magic log.
proc latch_with {args} {
    set place [file join [temporaryDirectory] latch_case]
    file delete -force $place
    file mkdir $place
    foreach item {Makefile layout sizing} {
        file copy [file join $::root $item] $place
    }
    if {[lindex $args 0] eq "-sizing"} {
        set channel [open [file join $::cases [lindex $args 1]]]
        set addition [read $channel]
        close $channel
        set channel [open [file join $place sizing tdc16.tcl] a]
        puts -nonewline $channel $addition
        close $channel
        set args [lrange $args 2 end]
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

# metal of each feed of a centre-fed net from the log, as a dict from the
# foot to its metal1, metal2 and metal3
proc feed_metal {log} {
    set metal {}
    foreach {-> net foot metal1 metal2 metal3} [regexp -all -inline {feed (\S+) to (\S+): metal1 ([0-9.]+) um, metal2 ([0-9.]+) um, metal3 ([0-9.]+) um} $log] {
        dict set metal $foot [list $metal1 $metal2 $metal3]
    }
    return $metal
}

# whether every foot has the same feed, with the count of feet
proc feeds_equal {log} {
    set feeds [dict values [feed_metal $log]]
    list [llength $feeds] [expr {[llength [lsort -unique $feeds]] == 1}]
}

proc cell_size {log} {
    if {![regexp {cell size ([0-9.]+) x ([0-9.]+) um} $log -> width height]} {
        return none
    }
    list $width $height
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

test layout-latch-matched "the latch is clean in Magic, every matched pair carries equal metal and both feet get equal feeds" -body {
    lassign [latch_with] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2} {H1 H2} {C D} {SN RN}}] [feeds_equal $log]
} -result {0 1 0 {G1 G2 1 H1 H2 1 C D 1 SN RN 1} {2 1}}

test layout-latch-pair-order "the shorter net of a pair is lengthened in either order of the pair" -body {
    lassign [latch_with -sizing long_gate.tcl columns_mb3_long.tcl] status built log
    set committed [matched_metal $log]
    lassign [latch_with -sizing long_gate.tcl columns_mb3_long.tcl pairs_reversed.tcl] status built log
    set reversed [matched_metal $log]
    list $status [pairs_equal $reversed {{G1 G2} {H1 H2} {C D} {SN RN}}] [expr {[dict get $committed G1] == [dict get $reversed G1]}]
} -result {0 {G1 G2 1 H1 H2 1 C D 1 SN RN 1} 1}

test layout-latch-space-limit "two nets exactly metal2 space apart may share a track" -body {
    lassign [latch_with tracks_shared.tcl space_limit.tcl] status built log
    list $status $built [drc_count $log]
} -result {0 1 0}

test layout-latch-space-past "two nets 5 nm closer than metal2 space on one track fail the build" -body {
    lassign [latch_with tracks_shared.tcl space_past.tcl] status built log
    list $status $built [regexp {H2 and RN share a track 0.205 um apart} $log]
} -result {1 0 1}

test layout-latch-room-limit "a shorter track with just the room to match is lengthened" -body {
    lassign [latch_with -sizing long_room_limit.tcl columns_mb3_long.tcl] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2}}]
} -result {0 1 0 {G1 G2 1}}

test layout-latch-room-past "a shorter track 5 nm short of the room to match fails the build" -body {
    lassign [latch_with -sizing long_room_past.tcl columns_mb3_long.tcl] status built log
    list $status $built [regexp {G1 would need 1.34 um more track to match G1 G2, and its track has no room} $log]
} -result {1 0 1}

test layout-latch-no-track "a net with no track fails the build" -body {
    lassign [latch_with tracks_no_foot.tcl] status built log
    list $status $built [regexp {net KB has no track} $log]
} -result {1 0 1}

test layout-latch-feed-order "the feed meets the feet at their midpoint in either order of the feet" -body {
    lassign [latch_with] status built log
    set committed [feed_metal $log]
    lassign [latch_with feed_reversed.tcl] status built log
    list $status [feeds_equal $log] [expr {[dict get $committed MFA] eq [dict get [feed_metal $log] MFA]}]
} -result {0 {2 1} 1}

test layout-latch-feed-limit "a feed that ends exactly metal2 space from the feet's track is drawn" -body {
    lassign [latch_with feed_limit.tcl] status built log
    list $status $built [drc_count $log] [feeds_equal $log]
} -result {0 1 0 {2 1}}

test layout-latch-feed-past "a feed 5 nm closer than metal2 space to the feet's track fails the build" -body {
    lassign [latch_with feed_past.tcl] status built log
    list $status $built [regexp {KB and the feed of KB share a track 0.205 um apart} $log]
} -result {1 0 1}

test layout-latch-feed-no-gate "a foot whose gate is not on the centre-fed net fails the build" -body {
    lassign [latch_with feed_no_gate.tcl] status built log
    list $status $built [regexp {MKP has no gate on KB} $log]
} -result {1 0 1}

test layout-latch-feed-one-foot "a centre-fed net with one foot fails the build" -body {
    lassign [latch_with feed_one_foot.tcl] status built log
    list $status $built [regexp {KB is centre-fed and needs two feet, not 1} $log]
} -result {1 0 1}

test layout-latch-jog-limit "jogs exactly metal1 space from the via pads are drawn clean" -body {
    lassign [latch_with jog_limit.tcl] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2}}]
} -result {0 1 0 {G1 G2 1}}

test layout-latch-jog-past "jogs 5 nm closer than metal1 space to the via pads fail the build" -body {
    lassign [latch_with jog_past.tcl] status built log
    list $status $built [regexp {jog_gap 0.405 leaves 0.175 um between a jog and a via pad} $log]
} -result {1 0 1}

test layout-latch-jog-near-limit "jogs that merge with the via pads and clear the other gate contact by metal1 space are drawn clean" -body {
    lassign [latch_with jog_near_limit.tcl] status built log
    list $status $built [drc_count $log]
} -result {0 1 0}

test layout-latch-jog-near-past "a jog 5 nm closer than metal1 space to the other gate contact fails the build" -body {
    lassign [latch_with jog_near_past.tcl] status built log
    list $status $built [regexp {the jog of MB2 meets G2} $log]
} -result {1 0 1}

test layout-latch-crossed-one "one crossed device fails the build" -body {
    lassign [latch_with crossed_one.tcl] status built log
    list $status $built [regexp {crossed names 1 devices of the columns, not two} $log]
} -result {1 0 1}

test layout-latch-crossed-no-drain "a crossed gate whose net has no drain fails the build" -body {
    lassign [latch_with crossed_no_drain.tcl] status built log
    list $status $built [regexp {MA1 has no drain of C to jog to} $log]
} -result {1 0 1}

test layout-latch-long-input "MB3 alone at 0.72 um is drawn clean, with equal metal on every pair and equal feeds" -body {
    lassign [latch_with -sizing long_gate.tcl columns_mb3_long.tcl] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2} {H1 H2} {C D} {SN RN}}] [feeds_equal $log]
} -result {0 1 0 {G1 G2 1 H1 H2 1 C D 1 SN RN 1} {2 1}}

test layout-latch-long-row "a column takes its longer gate from either row, so a long pmos or a long nmos widens the cell alike" -body {
    lassign [latch_with] status built log
    set committed [cell_size $log]
    lassign [latch_with -sizing long_gate.tcl columns_mb3_long.tcl] status built log
    set nmos [cell_size $log]
    lassign [latch_with -sizing long_gate.tcl columns_mb1_long.tcl] status built log
    list $status [drc_count $log] [expr {$nmos eq [cell_size $log]}] [expr {[lindex $nmos 0] - [lindex $committed 0] > 0.58}]
} -result {0 0 1 1}

test layout-latch-long-missing "a column that names a length the sizing file does not set fails the build" -body {
    lassign [latch_with columns_mb3_long.tcl] status built log
    list $status $built [regexp {does not set latch_long_l} $log]
} -result {1 0 1}

cleanupTests
