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

# metal of the feed to each gate contact of the foot from the log, as a
# dict from the side to its metal1, metal2 and metal3
proc feed_metal {log} {
    set metal {}
    foreach {-> net side foot metal1 metal2 metal3} [regexp -all -inline {feed (\S+) to the (\S+) gate contact of (\S+): metal1 ([0-9.]+) um, metal2 ([0-9.]+) um, metal3 ([0-9.]+) um} $log] {
        dict set metal $side [list $metal1 $metal2 $metal3]
    }
    return $metal
}

# whether both gate contacts of the foot have the same feed, with the count
# of contacts
proc feeds_equal {log} {
    set feeds [dict values [feed_metal $log]]
    list [llength $feeds] [expr {[llength [lsort -unique $feeds]] == 1}]
}

# distance of the foot's drain from the axis
proc foot_offset {log} {
    if {![regexp {foot \S+: drain \S+ bare on the axis, ([0-9.]+) um off} $log -> offset]} {
        return none
    }
    return $offset
}

# distance from the axis and poly past the input nmos of each path gate
# from the log, as a dict from the gate's net
proc path_gates {log} {
    set gates {}
    foreach {-> name net distance poly} [regexp -all -inline {foot path (\S+) on (\S+): gate ([0-9.]+) um from the axis, poly ([0-9.]+) um past its input nmos} $log] {
        dict set gates $net [list $distance $poly]
    }
    return $gates
}

proc path_metal {log} {
    if {![regexp {foot path node \S+: metal1 ([0-9.]+) um} $log -> metal]} {
        return none
    }
    return $metal
}

# path device beside the reset, its side of the axis and its gate poly
proc reset_place {log} {
    if {![regexp {foot reset \S+ on \S+: beyond (\S+), (\S+) of the axis, gate poly ([0-9.]+) um} $log -> device side poly]} {
        return none
    }
    list $device $side $poly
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

test layout-latch-matched "the latch is clean in Magic, every matched pair carries equal metal, the foot sits on the axis and both its gate contacts get equal feeds" -body {
    lassign [latch_with] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2} {H1 H2} {C D} {SN RN}}] [foot_offset $log] [feeds_equal $log]
} -result {0 1 0 {G1 G2 1 H1 H2 1 C D 1 SN RN 1} 0.000 {2 1}}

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
    list $status $built [regexp {Q and QN share a track 0.205 um apart} $log]
} -result {1 0 1}

test layout-latch-room-limit "a shorter track with just the room to match is lengthened" -body {
    lassign [latch_with -sizing long_room_limit.tcl columns_mb3_long.tcl] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2}}]
} -result {0 1 0 {G1 G2 1}}

test layout-latch-room-past "a shorter track 5 nm short of the room to match fails the build" -body {
    lassign [latch_with -sizing long_room_past.tcl columns_mb3_long.tcl] status built log
    list $status $built [regexp {G1 would need 1.28 um more track to match G1 G2, and its track has no room} $log]
} -result {1 0 1}

test layout-latch-no-track "a net with no track fails the build" -body {
    lassign [latch_with tracks_no_foot.tcl] status built log
    list $status $built [regexp {net KB has no track} $log]
} -result {1 0 1}

test layout-latch-feed-sides "a driver on either side of the foot gives it the same feed" -body {
    lassign [latch_with] status built log
    set committed [feed_metal $log]
    lassign [latch_with columns_ends_swapped.tcl ports_k_left.tcl ports_q_right.tcl] status built log
    list $status [drc_count $log] [feeds_equal $log] [expr {[dict get $committed left] eq [dict get [feed_metal $log] right]}]
} -result {0 0 {2 1} 1}

test layout-latch-feed-limit "a feed that ends exactly metal2 space from the foot's piece of track is drawn" -body {
    lassign [latch_with feed_limit.tcl] status built log
    list $status $built [drc_count $log] [feeds_equal $log]
} -result {0 1 0 {2 1}}

test layout-latch-feed-past "a feed 5 nm closer than metal2 space to the foot's piece of track fails the build" -body {
    lassign [latch_with feed_past.tcl] status built log
    list $status $built [regexp {KB and the feed of KB share a track 0.205 um apart} $log]
} -result {1 0 1}

test layout-latch-foot-wide-limit "a foot exactly as wide as its slot leaves beside the neighbouring gates is drawn clean" -body {
    lassign [latch_with -sizing foot_wide_limit.tcl] status built log
    list $status $built [drc_count $log] [foot_offset $log]
} -result {0 1 0 0.000}

test layout-latch-foot-wide-past "a foot 5 nm wider than its slot leaves fails the build" -body {
    lassign [latch_with -sizing foot_wide_past.tcl] status built log
    list $status $built [regexp {MF is 0.625 um wide and the slot of F leaves 0.620 um} $log]
} -result {1 0 1}

test layout-latch-foot-narrow-limit "a foot exactly as wide as its source contact is drawn clean" -body {
    lassign [latch_with -sizing foot_narrow_limit.tcl] status built log
    list $status $built [drc_count $log] [feeds_equal $log]
} -result {0 1 0 {2 1}}

test layout-latch-foot-narrow-past "a foot 5 nm narrower than its source contact fails the build" -body {
    lassign [latch_with -sizing foot_narrow_past.tcl] status built log
    list $status $built [regexp {MF is 0.295 um wide, narrower than its source contact of 0.300 um} $log]
} -result {1 0 1}

test layout-latch-foot-off-axis "a foot whose drain is not on the axis fails the build" -body {
    lassign [latch_with foot_off_axis.tcl] status built log
    list $status $built [regexp {MF lies -0.890 um off the axis} $log]
} -result {1 0 1}

test layout-latch-foot-two-slots "a foot whose drain net lies on two slots fails the build" -body {
    lassign [latch_with foot_two_slots.tcl] status built log
    list $status $built [regexp {MF needs its drain G1 on one nmos slot, not on 2 slots} $log]
} -result {1 0 1}

test layout-latch-foot-contacted "a foot whose drain net is also a gate fails the build" -body {
    lassign [latch_with columns_gate_on_foot.tcl] status built log
    list $status $built [regexp {F has terminals beside its slot, so MF cannot take it bare} $log]
} -result {1 0 1}

test layout-latch-foot-source "a foot with its source off VSS fails the build" -body {
    lassign [latch_with foot_source_vdd.tcl] status built log
    list $status $built [regexp {MF has its source on VDD, not on VSS} $log]
} -result {1 0 1}

test layout-latch-foot-size-missing "a foot that names a width the sizing file does not set fails the build" -body {
    lassign [latch_with foot_missing_size.tcl] status built log
    list $status $built [regexp {does not set latch_foot_long_w} $log]
} -result {1 0 1}

test layout-latch-foot-gate-crossing "a foot gate net with terminals on both sides of the foot fails the build" -body {
    lassign [latch_with foot_gate_crossing.tcl] status built log
    list $status $built [regexp {the driver of QN lies under MF} $log]
} -result {1 0 1}

test layout-latch-foot-gate-alone "a foot gate net with no driver fails the build" -body {
    lassign [latch_with tracks_foot_alone.tcl foot_gate_alone.tcl] status built log
    list $status $built [regexp {FG has no driver apart from MF} $log]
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

test layout-latch-long-input "MB3 alone at 0.72 um is drawn clean, with equal metal on every pair, the foot on the axis and equal feeds" -body {
    lassign [latch_with -sizing long_gate.tcl columns_mb3_long.tcl] status built log
    list $status $built [drc_count $log] [pairs_equal [matched_metal $log] {{G1 G2} {H1 H2} {C D} {SN RN}}] [foot_offset $log] [feeds_equal $log]
} -result {0 1 0 {G1 G2 1 H1 H2 1 C D 1 SN RN 1} 0.000 {2 1}}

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

test layout-latch-path-mirrored "the two gates of the second foot path stand mirrored with equal poly, also with MB3 alone at 0.72 um" -body {
    lassign [latch_with] status built log
    set committed [path_gates $log]
    lassign [latch_with -sizing long_gate.tcl columns_mb3_long.tcl] status built log
    set long [path_gates $log]
    list $status [drc_count $log] [dict size $committed] \
        [expr {[dict get $committed C] eq [dict get $committed D]}] [expr {[dict get $long C] eq [dict get $long D]}]
} -result {0 0 2 1 1}

test layout-latch-path-order "the second foot path with its drain side on D is drawn clean with the same node metal as with it on C" -body {
    lassign [latch_with] status built log
    set committed [path_metal $log]
    lassign [latch_with path_swapped.tcl] status built log
    list $status $built [drc_count $log] [expr {$committed eq [path_metal $log]}]
} -result {0 1 0 1}

test layout-latch-path-narrow-limit "a second foot path exactly as wide as its contacts is drawn clean" -body {
    lassign [latch_with -sizing path_narrow_limit.tcl] status built log
    list $status $built [drc_count $log]
} -result {0 1 0}

test layout-latch-path-narrow-past "a second foot path 5 nm narrower than its contacts fails the build" -body {
    lassign [latch_with -sizing path_narrow_past.tcl] status built log
    list $status $built [regexp {MFC is 0.295 um wide, narrower than its contacts of 0.300 um} $log]
} -result {1 0 1}

test layout-latch-path-unlike "two path devices of unequal width fail the build in either order" -body {
    lassign [latch_with path_unlike.tcl] status built log
    set first [list $status $built [regexp {MFC is 0.300 x 0.130 um and MFD 0.150 x 0.130 um, not alike} $log]]
    lassign [latch_with path_unlike_reversed.tcl] status built log
    list $first [list $status $built [regexp {MFC is 0.150 x 0.130 um and MFD 0.300 x 0.130 um, not alike} $log]]
} -result {{1 0 1} {1 0 1}}

test layout-latch-path-one "a second foot path of one device fails the build" -body {
    lassign [latch_with path_one.tcl] status built log
    list $status $built [regexp {foot_path names 1 devices, not two} $log]
} -result {1 0 1}

test layout-latch-path-drain "a second foot path whose drain is not the foot's fails the build" -body {
    lassign [latch_with path_drain_off.tcl] status built log
    list $status $built [regexp {MFC has its drain on A, not on F} $log]
} -result {1 0 1}

test layout-latch-path-source "a second foot path whose source is not the foot's fails the build" -body {
    lassign [latch_with path_source_vdd.tcl] status built log
    list $status $built [regexp {MFD has its source on VDD, not on VSS} $log]
} -result {1 0 1}

test layout-latch-path-node "two path devices with no node in common fail the build" -body {
    lassign [latch_with path_no_node.tcl] status built log
    list $status $built [regexp {MFC and MFD share no node of their own} $log]
} -result {1 0 1}

test layout-latch-path-gate-two "a path gate on a net of two nmos in the columns fails the build" -body {
    lassign [latch_with path_gate_two.tcl] status built log
    list $status $built [regexp {MFC needs one nmos of the columns with its gate on G1, not 2} $log]
} -result {1 0 1}

test layout-latch-path-same-side "two path gates on one side of the axis fail the build" -body {
    lassign [latch_with path_same_side.tcl] status built log
    list $status $built [regexp {MFC and MFD lie -1.270 and -1.270 um from the axis, not mirrored} $log]
} -result {1 0 1}

test layout-latch-path-size-missing "a second foot path that names a width the sizing file does not set fails the build" -body {
    lassign [latch_with path_missing_size.tcl] status built log
    list $status $built [regexp {does not set latch_foot_inputs_long_w} $log]
} -result {1 0 1}

test layout-latch-foot-track-limit "a row that leaves the foot's gate vias exactly metal1 space below the path's line keeps their track, and a row 5 nm wider moves it down, both drawn clean" -body {
    set result {}
    foreach case {foot_track_limit.tcl foot_track_past.tcl} {
        lassign [latch_with -sizing $case] status built log
        lappend result [list $status $built [drc_count $log] [feeds_equal $log] [lindex [dict get [feed_metal $log] left] 0]]
    }
    set result
} -result {{0 1 0 {2 1} 0.350} {0 1 0 {2 1} 0.350}}

test layout-latch-foot-track-above "a foot gate net whose track lies above the nmos row fails the build" -body {
    lassign [latch_with tracks_foot_above.tcl] status built log
    list $status $built [regexp {KB has its track above the nmos row, and the feed of MF would cross the row} $log]
} -result {1 0 1}

test layout-latch-grant-long "the long pmos of both grant inverters widen the cell by their extra length on each side and leave the path mirrored" -body {
    lassign [latch_with] status built log
    set long [cell_size $log]
    set path [path_gates $log]
    lassign [latch_with columns_grant_short.tcl] status built log
    list $status [drc_count $log] [format %.2f [expr {[lindex $long 0] - [lindex [cell_size $log] 0]}]] \
        [expr {[dict get $path C] eq [dict get [path_gates $log] C]}] [expr {[dict get $path C] eq [dict get $path D]}]
} -result {0 0 0.26 1 1}

test layout-latch-reset-side "the reset of FX stands beyond the path on the side away from the driver of KB, with the cell's ends in either order" -body {
    lassign [latch_with] status built log
    set committed [list $status [drc_count $log] [reset_place $log]]
    lassign [latch_with columns_ends_swapped.tcl ports_k_left.tcl ports_q_right.tcl] status built log
    list $committed [list $status [drc_count $log] [reset_place $log]]
} -result {{0 0 {MFC left 1.405}} {0 0 {MFD right 1.405}}}

test layout-latch-reset-wide-limit "a reset exactly as wide as the path is drawn clean" -body {
    lassign [latch_with -sizing reset_wide_limit.tcl reset_named.tcl] status built log
    list $status $built [drc_count $log] [lrange [reset_place $log] 0 1]
} -result {0 1 0 {MFC left}}

test layout-latch-reset-wide-past "a reset 5 nm wider than the path fails the build" -body {
    lassign [latch_with -sizing reset_wide_past.tcl reset_named.tcl] status built log
    list $status $built [regexp {MFR is 0.305 um wide and the path leaves 0.300 um} $log]
} -result {1 0 1}

test layout-latch-reset-drain "a reset whose drain is not the path's node fails the build" -body {
    lassign [latch_with reset_drain_off.tcl] status built log
    list $status $built [regexp {MFR has its drain on F, not on FX} $log]
} -result {1 0 1}

test layout-latch-reset-gate "a reset whose gate is not the foot's fails the build" -body {
    lassign [latch_with reset_gate_off.tcl] status built log
    list $status $built [regexp {MFR has its gate on K, not on KB} $log]
} -result {1 0 1}

test layout-latch-reset-source "a reset whose source is not the foot's fails the build" -body {
    lassign [latch_with reset_source_vdd.tcl] status built log
    list $status $built [regexp {MFR has its source on VDD, not on VSS} $log]
} -result {1 0 1}

test layout-latch-reset-size-missing "a reset that names a width the sizing file does not set fails the build" -body {
    lassign [latch_with reset_missing_size.tcl] status built log
    list $status $built [regexp {does not set latch_reset_long_w} $log]
} -result {1 0 1}

test layout-latch-reset-garbled "a reset of five fields fails the build" -body {
    lassign [latch_with reset_garbled.tcl] status built log
    list $status $built [regexp {foot_reset has 5 fields, not six} $log]
} -result {1 0 1}

test layout-latch-reset-strap-limit "a reset whose source strap lies exactly metal1 space from another net's via pad is drawn clean" -body {
    lassign [latch_with columns_qi_beside_reset.tcl reset_strap_limit.tcl] status built log
    list $status $built [drc_count $log]
} -result {0 1 0}

test layout-latch-reset-strap-past "a reset whose source strap lies 5 nm closer than metal1 space to another net's via pad fails the build" -body {
    lassign [latch_with columns_qi_beside_reset.tcl reset_strap_past.tcl] status built log
    list $status $built [regexp {the source of MFR meets QI at x 10.460} $log]
} -result {1 0 1}

test layout-latch-reset-strap-joined "a VSS strap closer than metal1 space to the reset's source strap is joined to it and drawn clean" -body {
    lassign [latch_with reset_strap_joined.tcl] status built log
    list $status $built [drc_count $log]
} -result {0 1 0}

cleanupTests
