source [file join [file dirname [file normalize [info script]]] lib.tcl]

load tdc_latch -silent
drc off

# Columns from left to right, each a pmos over an nmos, or "-" for none.
# A device is name, left, gate and right net, then its width and length
# names. VDD and VSS terminals go straight to their rails, every other net to
# its track. The sense amplifier is mirrored about its bridge column, so
# the two halves and their cross-coupled nets are drawn alike.
set columns {
    {{MIP VDD D DB latch_inv_wp latch_l}       {MIN VSS D DB latch_inv_wn latch_l}}
    {{MUP VDD DB DD latch_buf_wp latch_l}      {MUN VSS DB DD latch_buf_wn latch_l}}
    {{MAP VDD OP OPB latch_buf_wp latch_l}     {MAN VSS OP OPB latch_buf_wn latch_l}}
    {{MR3 VDD C X1 latch_reset_w latch_l}      {MI1 T DD X1 latch_in_w latch_l}}
    {{MR1 VDD C OP latch_reset_w latch_l}      {MT1 VSS C T latch_tail_w latch_l}}
    {{MP1 VDD ON OP latch_cross_wp latch_l}    {MN1 X1 ON OP latch_cross_wn latch_l}}
    {-                                         {MS X1 VDD X2 latch_bridge_w latch_l}}
    {{MP2 ON OP VDD latch_cross_wp latch_l}    {MN2 ON OP X2 latch_cross_wn latch_l}}
    {{MR2 ON C VDD latch_reset_w latch_l}      {MT2 T C VSS latch_tail_w latch_l}}
    {{MR4 X2 C VDD latch_reset_w latch_l}      {MI2 X2 DB T latch_in_w latch_l}}
    {{MBP ONB ON VDD latch_buf_wp latch_l}     {MBN ONB ON VSS latch_buf_wn latch_l}}
    {{MCP VDD ONB ONBB latch_buf_wp latch_l}   {MCN VSS ONB ONBB latch_buf_wn latch_l}}
    {{MDP VDD ONBB Q latch_drive_wp latch_l}   {MDN VSS OPB Q latch_drive_wn latch_l}}
    {{MHP VDD Q QK latch_keep_w latch_l}       {MHN VSS Q QK latch_keep_w latch_l}}
    {{MFP VDD QK Q latch_keep_w latch_keep_l}  {MFN VSS QK Q latch_keep_w latch_keep_l}}
}

# Metal2 tracks from the pmos row up. Nets that share a track never
# overlap. The cross-coupled nets lie between VDD shields, so that no
# other net couples to one of them more than to the other.
set tracks {
    C
    VDD
    OP
    VDD
    ON
    VDD
    D
    {ONBB QK}
    DB
    DD
    {X1 X2}
    T
    OPB
    ONB
    Q
}
set ports_left {C D}
set ports_right {Q}
set cross_pairs {{OP ON}}
set input_pairs {{C D}}

# contacts stand off the gate, so that a gate's strap and via fit between
# the two contact columns of its device
set gate_gap 0.30
set column_gap 0.30
set track_pitch 0.56
set pad_half 0.15

foreach column $columns {
    foreach device $column {
        if {$device eq "-"} continue
        foreach name [lrange $device 4 5] {
            if {![info exists $name]} {
                error "$sizing_file does not set $name"
            }
        }
    }
}

# widest device of each row
set wp_max 0
set wn_max 0
foreach column $columns {
    lassign $column pmos nmos
    if {$pmos ne "-"} { set wp_max [expr {max($wp_max, [set [lindex $pmos 4]])}] }
    if {$nmos ne "-"} { set wn_max [expr {max($wn_max, [set [lindex $nmos 4]])}] }
}

# rows: VDD rail, pmos, gate contacts, tracks, gate contacts, nmos, VSS rail
set tap_y0 0.31
set tap_y1 [expr {$tap_y0 + 0.30}]
set vdd_y [expr {($tap_y0 + $tap_y1) / 2.0}]
set rail_half 0.22
set p_y0 [expr {$tap_y1 + 0.35}]
set p_y1 [expr {$p_y0 + $wp_max}]
set pc_p_y [expr {$p_y1 + 0.40}]
set track_y0 [expr {$pc_p_y + 0.55}]
set track_count [llength $tracks]
set pc_n_y [expr {$track_y0 + ($track_count - 1) * $track_pitch + 0.55}]
set n_y0 [expr {$pc_n_y + 0.40}]
set n_y1 [expr {$n_y0 + $wn_max}]
set vss_y [expr {$n_y1 + 0.50}]

array set track_of {}
set shields {}
set index 0
foreach entry $tracks {
    if {$entry eq "VDD"} {
        lappend shields $index
    } else {
        foreach net $entry {
            set track_of($net) $index
        }
    }
    incr index
}
proc track_y {net} {
    global track_of track_y0 track_pitch
    if {![info exists track_of($net)]} {
        error "net $net has no track"
    }
    return [expr {$track_y0 + $track_of($net) * $track_pitch}]
}

# x of a column's left contact, gate and right contact, and its right edge
proc column_xs {x0 length} {
    global rule gate_gap
    set left [expr {$x0 + $rule(cont_encl)}]
    set gate [expr {$left + $rule(cont) + $gate_gap}]
    set right [expr {$gate + $length + $gate_gap}]
    return [list $left $gate $right [expr {$right + $rule(cont) + $rule(cont_encl)}]]
}

# every via on a track, and the metal of each net by layer
array set reach {}
array set metal1_um {}
array set metal2_um {}
proc add_length {net layer length} {
    upvar #0 ${layer}_um lengths
    if {![info exists lengths($net)]} { set lengths($net) 0.0 }
    set lengths($net) [expr {$lengths($net) + $length}]
}
proc strap {net x y0 y1} {
    rect metal1 $x $y0 [expr {$x + $::rule(cont)}] $y1
    add_length $net metal1 [expr {abs($y1 - $y0)}]
}
proc to_track {net x y_from} {
    global reach rule
    set y [track_y $net]
    set centre [expr {$x + $rule(cont) / 2.0}]
    via1 $centre $y
    strap $net $x $y_from $y
    lappend reach($net) $centre
}

# One device. Its active sits on the row edge next to the rail, its gate
# runs to a poly contact between the row and the tracks.
proc device {kind device x0} {
    global rule p_y0 n_y1 pc_p_y pc_n_y vdd_y vss_y rail_half
    lassign $device name left gate right width_name length_name
    set width [set ::$width_name]
    set length [set ::$length_name]
    lassign [column_xs $x0 $length] left_x gate_x right_x x1
    if {$kind eq "p"} {
        set y0 $p_y0
        set y1 [expr {$p_y0 + $width}]
        rect pdiff $x0 $y0 $x1 $y1
        set contact pdc
        set rail VDD
        set pc_y $pc_p_y
        rect poly $gate_x [expr {$y0 - $rule(poly_ext)}] [expr {$gate_x + $length}] $pc_y
        set inner [expr {$y1 - 0.10}]
    } else {
        set y0 [expr {$n_y1 - $width}]
        set y1 $n_y1
        rect ndiff $x0 $y0 $x1 $y1
        set contact ndc
        set rail VSS
        set pc_y $pc_n_y
        rect poly $gate_x $pc_y [expr {$gate_x + $length}] [expr {$y1 + $rule(poly_ext)}]
        set inner [expr {$y0 + 0.10}]
    }

    foreach net [list $left $right] x [list $left_x $right_x] {
        diff_contact $contact $x [expr {$y0 + $rule(cont_encl)}] [expr {$y1 - $rule(cont_encl)}]
        if {$net eq $rail} {
            if {$kind eq "p"} {
                rect metal1 $x [expr {$vdd_y - $rail_half}] [expr {$x + $rule(cont)}] [expr {$y1 - 0.02}]
            } else {
                rect metal1 $x [expr {$y0 + 0.02}] [expr {$x + $rule(cont)}] [expr {$vss_y + $rail_half}]
            }
        } elseif {$net in {VDD VSS}} {
            error "$name has $net on a diffusion away from its rail"
        } else {
            to_track $net $x $inner
        }
    }

    # the gate contact is centred on the gate
    set cut_x [expr {$gate_x + $length / 2.0 - $rule(cont) / 2.0}]
    set cut_y [expr {$pc_y - $rule(cont) / 2.0}]
    poly_contact $cut_x $cut_y
    if {$gate eq "VDD" && $kind eq "n"} {
        strap VDD $cut_x [expr {$vdd_y - $rail_half}] [expr {$pc_y + 0.10}]
        lappend ::vdd_straps [expr {$cut_x + $rule(cont) / 2.0}]
    } elseif {$gate in {VDD VSS}} {
        error "$name has its gate on $gate, which only an nmos may take from below"
    } else {
        to_track $gate $cut_x $pc_y
    }
    return $x1
}

# columns
set vdd_straps {}
set x 0.60
set p_left ""
set p_right 0
foreach column $columns {
    lassign $column pmos nmos
    set lengths {}
    foreach device [list $pmos $nmos] {
        if {$device ne "-"} { lappend lengths [set [lindex $device 5]] }
    }
    if {[llength [lsort -unique $lengths]] != 1} {
        error "column [lindex $pmos 0] [lindex $nmos 0] mixes gate lengths"
    }
    set right $x
    if {$pmos ne "-"} {
        set right [device p $pmos $x]
        if {$p_left eq ""} { set p_left $x }
        set p_right $right
    }
    if {$nmos ne "-"} {
        set right [device n $nmos $x]
    }
    set x [expr {$right + $column_gap}]
}
set cell_x1 [expr {$x + 0.30}]

# tracks from their first via to their last, ports out to the cell edges
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set x0 [expr {[lindex $xs 0] - $pad_half}]
    set x1 [expr {[lindex $xs end] + $pad_half}]
    if {$net in $ports_left} { set x0 0 }
    if {$net in $ports_right} { set x1 $cell_x1 }
    set span($net) [list $x0 $x1]
}

# The cross-coupled nets, and the two inputs, get equal metal: the shorter
# track runs on past its last via by the difference.
foreach pair [concat $cross_pairs $input_pairs] {
    set total {}
    foreach net $pair {
        lassign $span($net) x0 x1
        lappend total [expr {$metal1_um($net) + $x1 - $x0}]
    }
    lassign $pair first second
    lassign $total first_um second_um
    set short [expr {$first_um < $second_um ? $first : $second}]
    lassign $span($short) x0 x1
    set span($short) [list $x0 [expr {$x1 + abs($first_um - $second_um)}]]
}

foreach net [lsort [array names span]] {
    lassign $span($net) x0 x1
    set y [track_y $net]
    rect metal2 $x0 [expr {$y - $pad_half}] $x1 [expr {$y + $pad_half}]
    add_length $net metal2 [expr {$x1 - $x0}]
}

# shields over both cross-coupled nets, tied to the VDD strap of the bridge
if {[llength $shields] > 0} {
    if {[llength $vdd_straps] == 0} {
        error "the shields have no VDD strap to reach"
    }
    set ends {}
    foreach pair $cross_pairs {
        foreach net $pair { lappend ends {*}$span($net) }
    }
    set x0 [tcl::mathfunc::min {*}$ends]
    set x1 [tcl::mathfunc::max {*}$ends]
    foreach index $shields {
        set y [expr {$track_y0 + $index * $track_pitch}]
        rect metal2 $x0 [expr {$y - $pad_half}] $x1 [expr {$y + $pad_half}]
        foreach strap_x $vdd_straps {
            via1 $strap_x $y
        }
    }
}

# shared tracks must leave metal2 space between their nets
foreach entry $tracks {
    if {$entry eq "VDD"} continue
    set pieces [lsort -real -index 0 [lmap net $entry {concat $span($net) $net}]]
    for {set i 1} {$i < [llength $pieces]} {incr i} {
        set gap [expr {[lindex $pieces $i 0] - [lindex $pieces $i-1 1]}]
        if {$gap < 0.21} {
            error "[lindex $pieces $i-1 2] and [lindex $pieces $i 2] share a track [format %.2f $gap] um apart"
        }
    }
}

foreach pair [concat $cross_pairs $input_pairs] {
    foreach net $pair {
        puts [format "equal metal %s: metal1 %.3f um, metal2 %.3f um" $net $metal1_um($net) $metal2_um($net)]
    }
}

foreach net $ports_left {
    set y [track_y $net]
    pin $net metal2 0 [expr {$y - $pad_half}] 0.50 [expr {$y + $pad_half}]
}
foreach net $ports_right {
    set y [track_y $net]
    pin $net metal2 [expr {$cell_x1 - 0.50}] [expr {$y - $pad_half}] $cell_x1 [expr {$y + $pad_half}]
}

# rails, well and ties
rect metal1 0 [expr {$vdd_y - $rail_half}] $cell_x1 [expr {$vdd_y + $rail_half}]
rect metal1 0 [expr {$vss_y - $rail_half}] $cell_x1 [expr {$vss_y + $rail_half}]
rect nwell [expr {$p_left - $rule(well_encl)}] 0 [expr {$p_right + $rule(well_encl)}] [expr {$p_y1 + $rule(well_encl)}]
rect nsd $p_left $tap_y0 $p_right $tap_y1
rect nsc [expr {$p_left + 0.07}] [expr {$tap_y0 + 0.07}] [expr {$p_right - 0.07}] [expr {$tap_y1 - 0.07}]
rect psd 0.30 [expr {$vss_y - 0.15}] [expr {$cell_x1 - 0.30}] [expr {$vss_y + 0.15}]
rect psc 0.37 [expr {$vss_y - 0.08}] [expr {$cell_x1 - 0.37}] [expr {$vss_y + 0.08}]
pin VDD metal1 0 [expr {$vdd_y - $rail_half}] 0.50 [expr {$vdd_y + $rail_half}]
pin VSS metal1 0 [expr {$vss_y - $rail_half}] 0.50 [expr {$vss_y + $rail_half}]

finish tdc_latch
quit -noprompt
