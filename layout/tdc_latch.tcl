source [file join [file dirname [file normalize [info script]]] lib.tcl]

load tdc_latch -silent
drc off

# Columns from left to right, each a pmos over an nmos, or "-" for none.
# A device is name, left, gate and right net, then its width and length
# names. Neighbouring columns share their facing diffusion when every row
# with a device on both sides carries one net there. The cell is mirrored
# about F, the shared diffusion of MA4 and MB4: the grant inverters, the set
# and reset nands and the two halves of the nand latch stand at equal places
# on either side, and only the output and K inverters at the two ends
# differ. Both pull-downs are one diffusion from grant to grant, so A, F
# and B stay bare.
set columns {
    {{MOP Q QN VDD latch_logic_wp latch_l}     {MON Q QN VSS latch_logic_wn latch_l}}
    {{MLP2 VDD QN QI latch_logic_wp latch_l}   {MLN2 VSS QN XL latch_logic_wn latch_l}}
    {{MLP1 QI SN VDD latch_logic_wp latch_l}   {MLN1 XL SN QI latch_logic_wn latch_l}}
    {{MSP2 VDD K SN latch_logic_wp latch_l}    {MSN2 VSS K XS latch_logic_wn latch_l}}
    {{MSP1 SN H1 VDD latch_logic_wp latch_l}   {MSN1 XS H1 SN latch_logic_wn latch_l}}
    {{MH1P H1 G1 VDD latch_logic_wp latch_grant_lp} {MH1N H1 G1 VSS latch_logic_wn latch_l}}
    {{MA1 VDD C G1 latch_in_wp latch_l}        {MA3 G1 C A latch_in_wn latch_l}}
    {{MA2 G1 G2 VDD latch_cross_wp latch_l}    {MA4 A G2 F latch_cross_wn latch_l}}
    {{MB2 VDD G1 G2 latch_cross_wp latch_l}    {MB4 F G1 B latch_cross_wn latch_l}}
    {{MB1 G2 D VDD latch_in_wp latch_l}        {MB3 B D G2 latch_in_wn latch_l}}
    {{MH2P VDD G2 H2 latch_logic_wp latch_grant_lp} {MH2N VSS G2 H2 latch_logic_wn latch_l}}
    {{MRP1 VDD H2 RN latch_logic_wp latch_l}   {MRN1 RN H2 XR latch_logic_wn latch_l}}
    {{MRP2 RN K VDD latch_logic_wp latch_l}    {MRN2 XR K VSS latch_logic_wn latch_l}}
    {{MNP1 VDD RN QN latch_logic_wp latch_l}   {MNN1 QN RN XN latch_logic_wn latch_l}}
    {{MNP2 QN QI VDD latch_logic_wp latch_l}   {MNN2 XN QI VSS latch_logic_wn latch_l}}
    {{MKP VDD K KB latch_logic_wp latch_l}     {MKN VSS K KB latch_logic_wn latch_l}}
}

# The foot is drain, gate and source net, then its width and length names.
# Its drain must be the bare diffusion on the axis. That diffusion runs on
# below the nmos row as a tail, and the foot's gate crosses the tail
# horizontally, so MA4 and MB4 reach F through the same diffusion and with
# no metal. The gate is contacted at both ends and strapped to its own
# net's track.
set foot {MF F KB VSS latch_foot_w latch_l}

# The second foot path, from the foot's drain to its source, in the same
# form. Each gate poly runs on from the input nmos of its net, below the
# nmos row and from the edge of that gate nearer the axis, so the two
# devices stand mirrored and C and D need no metal to reach them. The device
# on F lies on a bar of the tail's diffusion, the other one on a piece of
# its own with its source contacted to VSS, and their shared node is
# contacted at both outer ends and joined above them on metal1.
set foot_path {
    {MFC F C FX latch_foot_inputs_w latch_l}
    {MFD FX D VSS latch_foot_inputs_w latch_l}
}

# The reset of the path's own node, in the same form, with the foot's gate
# and source. It shares the outer contact of that node on the side away
# from the driver of its gate, whose metal3 feed runs over the other side,
# so that C and D take about equal coupling from that net. Its gate poly
# runs out from the foot's gate contact on that side, below the path's
# gates.
set foot_reset {MFR FX KB VSS latch_logic_wn latch_l}

# Metal2 tracks from the VDD rail up, with pmos and nmos for the device rows.
# The track next to a device row runs over its contacts, and the first and
# last track between the rows lie on the gate contacts. Nets that share a
# track never overlap. G1 and G2 share the middle track, each on its own
# side, so that every wire that crosses the arbiter passes both alike.
# The arbiter's stretch of the two gate contact rows stays empty, and C and
# D reach their gates from opposite edges on one track.
set tracks {
    {C D}
    pmos
    {H1 H2}
    {SN G1 G2 RN}
    {}
    nmos
    {Q K}
    QN
    KB
    QI
}

set ports_left {C Q}
set ports_right {D K}
set matched_pairs {{G1 G2} {H1 H2} {C D} {SN RN}}

# The cross-coupled columns take their gate contacts jog_gap below and
# above the grants' track, and a metal1 jog joins each, across the other
# column, to the nearest drain strap of its grant. Both straps run up to the
# upper jog, so that the two grants carry the same metal. A wide gap keeps
# the two jogs, and so the two grants, apart.
set crossed {MB2 MA2}
set jog_gap 0.45

# The foot's gate net comes from its driver on metal3 and drops onto its
# track on the axis, so that no metal2 of it runs beside one side of the
# arbiter only.
set feed_step 0.35

# contacts stand off the gate, so that a gate's strap and via fit between
# the two contact columns of its device
set gate_gap 0.30
set track_pitch 0.56
set pad_half 0.15
set track_half 0.10
set contact_gap 0.31
set poly_space 0.18
set poly_act_space 0.07

if {[llength $foot_reset] != 6} {
    error "foot_reset has [llength $foot_reset] fields, not six"
}
foreach device [concat {*}$columns [list $foot] $foot_path [list $foot_reset]] {
    if {$device eq "-"} continue
    foreach name [lrange $device 4 5] {
        if {![info exists $name]} {
            error "$sizing_file does not set $name"
        }
    }
}

set contact_w [snap [expr {$rule(cont) + 2 * $rule(cont_encl)}]]

proc abuts {left right} {
    foreach a $left b $right {
        if {$a eq "-" || $b eq "-"} continue
        if {[lindex $a 3] ne [lindex $b 1]} { return 0 }
    }
    return 1
}

# Column positions. A column is as long as its longest gate.
set x [expr {0.60 + $rule(cont_encl)}]
set previous ""
set placed {}
foreach column $columns {
    set length 0.0
    foreach device $column {
        if {$device ne "-"} { set length [expr {max($length, [set [lindex $device 5]])}] }
    }
    if {$previous ne "" && ![abuts $previous $column]} {
        set x [expr {$x + $rule(cont) + 2 * $rule(cont_encl) + $rule(act_space)}]
    }
    set gate [expr {$x + $rule(cont) + $gate_gap}]
    set right [expr {$gate + $length + $gate_gap}]
    lappend placed [list $column $x $gate $right $length]
    set x $right
    set previous $column
}
set cell_x1 [expr {$x + $rule(cont) + $rule(cont_encl) + 0.60}]

# The cell is widened on its shorter side until the axis between the
# crossed gates lies in its middle, so that C and D need no extra metal.
set crossed_gates {}
foreach entry $placed {
    lassign $entry column left gate right length
    foreach device $column {
        if {[lindex $device 0] in $crossed} { lappend crossed_gates [expr {$gate + $length / 2.0}] }
    }
}
if {[llength $crossed_gates] != 2} {
    error "crossed names [llength $crossed_gates] devices of the columns, not two"
}
set axis [expr {([lindex $crossed_gates 0] + [lindex $crossed_gates 1]) / 2.0}]
set shift_x [expr {$cell_x1 - 2.0 * $axis}]
if {$shift_x > 0} {
    set placed [lmap entry $placed {
        lassign $entry column left gate right length
        list $column [expr {$left + $shift_x}] [expr {$gate + $shift_x}] [expr {$right + $shift_x}] $length
    }]
    set cell_x1 [expr {$cell_x1 + $shift_x}]
    set axis [expr {$axis + $shift_x}]
} else {
    set cell_x1 [expr {$cell_x1 - $shift_x}]
}

# A gate shorter than its column lies at the column's edge nearer the axis,
# so that the input nmos on both sides keep their inner edges mirrored when
# one of them is drawn longer.
proc gate_start {column_gate column_length length} {
    global axis
    if {$column_gate + $column_length / 2.0 < $axis} {
        return [expr {$column_gate + $column_length - $length}]
    }
    return $column_gate
}

# diffusion slots and terminals
array set slot_net {}
array set slot_w {}
array set terminals {}
foreach entry $placed {
    lassign $entry column left gate right
    foreach device $column kind {p n} {
        if {$device eq "-"} continue
        lassign $device name left_net gate_net right_net width_name
        set width [set $width_name]
        foreach net [list $left_net $right_net] slot_x [list $left $right] {
            set key $kind,[snap $slot_x]
            if {[info exists slot_net($key)] && $slot_net($key) ne $net} {
                error "$name puts $net on the diffusion of $slot_net($key)"
            }
            set slot_net($key) $net
            set slot_w($key) [expr {max($width, [info exists slot_w($key)] ? $slot_w($key) : 0)}]
            lappend terminals($net) $key
        }
        lappend terminals($gate_net) $kind,gate,$name
    }
}
foreach net [array names terminals] {
    set terminals($net) [lsort -unique $terminals($net)]
}

# A slot of a net that no other terminal needs, the inner node of a series
# stack, stays bare diffusion as narrow as its devices.
proc contacted {key} {
    global slot_net terminals
    set net $slot_net($key)
    return [expr {$net in {VDD VSS} || [llength $terminals($net)] > 1}]
}
set p_h $contact_w
set n_h $contact_w
foreach key [array names slot_net] {
    if {[contacted $key]} { set slot_w($key) [expr {max($slot_w($key), $contact_w)}] }
    if {[string match p,* $key]} { set p_h [expr {max($p_h, $slot_w($key))}] }
    if {[string match n,* $key]} { set n_h [expr {max($n_h, $slot_w($key))}] }
}

# The foot's drain must be one bare nmos slot on the axis, and its tail
# must clear the neighbouring gates by the poly to diffusion space.
lassign $foot foot_name foot_drain foot_gate foot_source foot_w_name foot_l_name
set foot_w [set $foot_w_name]
set foot_l [set $foot_l_name]
set foot_slots {}
foreach key [array names slot_net] {
    if {$slot_net($key) eq $foot_drain} { lappend foot_slots $key }
}
if {[llength $foot_slots] != 1 || ![string match n,* [lindex $foot_slots 0]]} {
    error "$foot_name needs its drain $foot_drain on one nmos slot, not on [llength $foot_slots] slots"
}
if {[contacted [lindex $foot_slots 0]]} {
    error "$foot_drain has terminals beside its slot, so $foot_name cannot take it bare"
}
set foot_x [expr {[lindex [split [lindex $foot_slots 0] ,] 1] + $rule(cont) / 2.0}]
if {abs($foot_x - $axis) > 1e-3} {
    error "$foot_name lies [format %.3f [expr {$foot_x - $axis}]] um off the axis"
}
set foot_room [expr {2 * ($gate_gap - $poly_act_space) + $rule(cont)}]
if {$foot_w > $foot_room + 1e-6} {
    error "$foot_name is [format %.3f $foot_w] um wide and the slot of $foot_drain leaves [format %.3f $foot_room] um"
}
if {$foot_w < $contact_w - 1e-6} {
    error "$foot_name is [format %.3f $foot_w] um wide, narrower than its source contact of [format %.3f $contact_w] um"
}
if {$foot_source ne "VSS"} {
    error "$foot_name has its source on $foot_source, not on VSS"
}

# The second foot path runs from the foot's drain to its source through one
# node of its own, and both devices are drawn alike, because they stand
# mirrored.
if {[llength $foot_path] != 2} {
    error "foot_path names [llength $foot_path] devices, not two"
}
lassign $foot_path path_drain_side path_source_side
if {[lindex $path_drain_side 1] ne $foot_drain} {
    error "[lindex $path_drain_side 0] has its drain on [lindex $path_drain_side 1], not on $foot_drain"
}
if {[lindex $path_source_side 3] ne $foot_source} {
    error "[lindex $path_source_side 0] has its source on [lindex $path_source_side 3], not on $foot_source"
}
set path_node [lindex $path_drain_side 3]
if {[lindex $path_source_side 1] ne $path_node || $path_node in [list $foot_drain $foot_source]} {
    error "[lindex $path_drain_side 0] and [lindex $path_source_side 0] share no node of their own"
}
set path_sizes {}
foreach device $foot_path {
    lappend path_sizes [list [set [lindex $device 4]] [set [lindex $device 5]]]
}
if {[lindex $path_sizes 0] != [lindex $path_sizes 1]} {
    error [format "%s is %.3f x %.3f um and %s %.3f x %.3f um, not alike" \
        [lindex $path_drain_side 0] {*}[lindex $path_sizes 0] [lindex $path_source_side 0] {*}[lindex $path_sizes 1]]
}
lassign [lindex $path_sizes 0] path_w path_l
if {$path_w < $contact_w - 1e-6} {
    error [format "%s is %.3f um wide, narrower than its contacts of %.3f um" [lindex $path_drain_side 0] $path_w $contact_w]
}

# Each path gate continues the one nmos of the columns on its net, from that
# gate's inner edge outwards. The input nmos must lie mirrored on either
# side of the axis.
array set path {}
foreach device $foot_path {
    lassign $device name drain gate_net source
    set inputs {}
    foreach entry $placed {
        lassign $entry column left column_gate right column_length
        set nmos [lindex $column 1]
        if {$nmos eq "-" || [lindex $nmos 2] ne $gate_net} continue
        set length [set [lindex $nmos 5]]
        set start [gate_start $column_gate $column_length $length]
        lappend inputs [list [lindex $nmos 0] $start [expr {$start + $length}] [set [lindex $nmos 4]]]
    }
    if {[llength $inputs] != 1} {
        error "$name needs one nmos of the columns with its gate on $gate_net, not [llength $inputs]"
    }
    lassign [lindex $inputs 0] input start end input_w
    set side [expr {$start + $end < 2.0 * $axis ? -1 : 1}]
    set inner [expr {$side < 0 ? $end : $start}]
    set outer [expr {$inner + $side * $path_l}]
    set path($name) [list $gate_net $input $input_w $side $inner $outer]
}
lassign $path([lindex $path_drain_side 0]) - - - drain_side drain_inner
lassign $path([lindex $path_source_side 0]) - - - source_side source_inner
if {$drain_side == $source_side || abs(abs($drain_inner - $axis) - abs($source_inner - $axis)) > 1e-3} {
    error [format "%s and %s lie %.3f and %.3f um from the axis, not mirrored" \
        [lindex $path_drain_side 0] [lindex $path_source_side 0] [expr {$drain_inner - $axis}] [expr {$source_inner - $axis}]]
}

# track of each net
array set track_of {}
set index 0
foreach entry $tracks {
    if {$entry ni {pmos nmos}} {
        foreach net $entry {
            if {[info exists track_of($net)]} {
                error "net $net has two tracks"
            } else {
                set track_of($net) $index
            }
        }
    }
    incr index
}

# row heights
set p_index [lsearch -exact $tracks pmos]
set n_index [lsearch -exact $tracks nmos]
if {$p_index < 0 || $n_index < $p_index + 3} {
    error "tracks need pmos, then at least two tracks, then nmos"
}
set row_y {}
for {set i 0} {$i < [llength $tracks]} {incr i} {
    lappend row_y [expr {($i - $p_index - ($i > $p_index) - ($i > $n_index)) * $track_pitch}]
}
set pc_p_y 0.0
set pc_n_y [expr {($n_index - $p_index - 2) * $track_pitch}]
set p_top [expr {$pc_p_y - $contact_gap}]
set n_bottom [expr {$pc_n_y + $contact_gap}]
set rail_half 0.22
set clear [expr {$pad_half + $rule(m1_space) + $rail_half}]
set vdd_y [expr {min($p_top - $p_h - 0.50, [lindex $row_y 0] - $clear)}]

# The metal1 line of the path's own node runs below the nmos row's
# contacts, and the path's diffusion below that line, far enough for the
# source contact on VSS to clear it, and clear of the row's gate ends.
set path_line_y [expr {$n_bottom + $n_h - $rule(cont_encl) + $rule(m1_ext) + $rule(m1_space) + $rule(cont) / 2.0}]
set path_top [expr {max($path_line_y + $rule(cont) / 2.0 + $rule(m1_space) - $rule(cont_encl) + $rule(m1_ext),
    $n_bottom + $n_h + $rule(poly_ext) + $poly_act_space, $n_bottom + $n_h + $rule(act_space))}]
set path_bottom [expr {$path_top + $path_w}]

# The reset's gate poly leaves the foot's gate below the ends of the path's
# gates.
lassign $foot_reset reset_name reset_drain reset_gate reset_source reset_w_name reset_l_name
set reset_w [set $reset_w_name]
set reset_l [set $reset_l_name]
set reset_poly_y0 [expr {$path_bottom + $rule(poly_ext) + $poly_space}]
set reset_poly_y1 [expr {$reset_poly_y0 + $foot_l}]

# The vias of the foot's gate net must clear that line by metal1 space, so
# a wide nmos row pushes its track, and every track after it, down.
if {![info exists track_of($foot_gate)]} {
    error "net $foot_gate has no track"
}
set gate_index $track_of($foot_gate)
if {$gate_index < $n_index} {
    error "$foot_gate has its track above the nmos row, and the feed of $foot_name would cross the row"
}
set push [expr {$path_line_y + $rule(cont) / 2.0 + $rule(m1_space) + $pad_half - [lindex $row_y $gate_index]}]
if {$push > 1e-6} {
    set push [expr {ceil($push * 200.0 - 1e-6) / 200.0}]
    for {set i $gate_index} {$i < [llength $row_y]} {incr i} {
        lset row_y $i [expr {[lindex $row_y $i] + $push}]
    }
}

# The foot's gate lies just below the gate poly of the slot's neighbours
# and the path's diffusion, and its contacts are strapped to its net's
# track. The tail ends past the source contact and keeps diffusion space
# from the substrate ties.
set foot_pad_half [expr {max($foot_l / 2.0, $rule(cont) / 2.0 + $rule(cont_encl))}]
set foot_gate_y [expr {$n_bottom + $slot_w([lindex $foot_slots 0]) + $rule(poly_ext) + $poly_space + $foot_pad_half}]
set foot_gate_y [expr {max($foot_gate_y, $path_bottom + max($poly_act_space + $foot_pad_half, $rule(cont_act) + $rule(cont) / 2.0))}]
set foot_contact_y [expr {$foot_gate_y + $foot_l / 2.0 + $rule(cont_gate)}]
set foot_end [expr {$foot_contact_y + $rule(cont) + $rule(cont_encl)}]

set vss_y [expr {max($n_bottom + $n_h + 0.50, [lindex $row_y end] + $clear, $foot_end + $rule(act_space) + 0.15,
    $reset_poly_y1 + $poly_act_space + 0.15)}]

# the VDD rail sits 0.46 um above the cell's lower edge
set shift [expr {0.46 - $vdd_y}]
foreach name {pc_p_y pc_n_y p_top n_bottom vdd_y vss_y foot_gate_y foot_contact_y foot_end path_line_y path_top path_bottom reset_poly_y0 reset_poly_y1} {
    set $name [expr {[set $name] + $shift}]
}
set row_y [lmap y $row_y {expr {$y + $shift}}]

proc track_y {net} {
    global track_of row_y
    if {![info exists track_of($net)]} {
        error "net $net has no track"
    }
    return [lindex $row_y $track_of($net)]
}

# every via on a track, the metal of each net by layer, and the metal1 that
# each net holds on every contact column and gate
array set reach {}
array set metal1_um {}
array set metal2_um {}
array set metal3_um {}
array set column_use {}
proc add_length {net layer length} {
    upvar #0 ${layer}_um lengths
    if {![info exists lengths($net)]} { set lengths($net) 0.0 }
    set lengths($net) [expr {$lengths($net) + $length}]
}
proc claim {net x y0 y1 {overhang 0.0}} {
    global column_use rule
    set key [snap $x]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    set space [expr {$rule(m1_space) - 1e-6}]
    if {[info exists column_use($key)]} {
        foreach use $column_use($key) {
            lassign $use other a b
            if {$other ne $net && $y0 < $b + $space && $a < $y1 + $space} {
                error "$net and $other meet at x [format %.3f $x]"
            }
        }
    }
    lappend column_use($key) [list $net $y0 $y1 $overhang]
}
proc strap {net x y0 y1} {
    rect metal1 $x $y0 [expr {$x + $::rule(cont)}] $y1
    claim $net $x $y0 $y1
    add_length $net metal1 [expr {abs($y1 - $y0)}]
}
proc to_track {net x y_from} {
    global reach rule pad_half
    set y [track_y $net]
    set centre [expr {$x + $rule(cont) / 2.0}]
    via1 $centre $y
    claim $net $x [expr {$y - $pad_half}] [expr {$y + $pad_half}] [expr {$pad_half - $rule(cont) / 2.0}]
    if {abs($y - $y_from) > $pad_half} {
        strap $net $x $y_from $y
    }
    lappend reach($net) $centre
}

# diffusion and contacts
foreach key [array names slot_net] {
    lassign [split $key ,] kind slot_x
    set net $slot_net($key)
    set height $slot_w($key)
    if {$kind eq "p"} {
        set y0 [expr {$p_top - $height}]
        set y1 $p_top
        lassign {pdiff pdc VDD} diff contact rail
    } else {
        set y0 $n_bottom
        set y1 [expr {$n_bottom + $height}]
        lassign {ndiff ndc VSS} diff contact rail
    }
    rect $diff [expr {$slot_x - $rule(cont_encl)}] $y0 [expr {$slot_x + $rule(cont) + $rule(cont_encl)}] $y1
    if {![contacted $key]} continue

    diff_contact $contact $slot_x [expr {$y0 + $rule(cont_encl)}] [expr {$y1 - $rule(cont_encl)}]
    set m0 [expr {$y0 + 0.02}]
    set m1 [expr {$y1 - 0.02}]
    claim $net $slot_x $m0 $m1
    if {$net eq $rail} {
        if {$kind eq "p"} {
            strap $net $slot_x [expr {$vdd_y - $rail_half}] $m1
        } else {
            strap $net $slot_x $m0 [expr {$vss_y + $rail_half}]
        }
    } elseif {$net in {VDD VSS}} {
        error "$net lies on a diffusion away from its rail at x [format %.3f $slot_x]"
    } else {
        # via on the contact under its track
        set y [track_y $net]
        set inner [expr {$kind eq "p" ? $m1 : $m0}]
        if {$y > $m0 + $pad_half && $y < $m1 - $pad_half} {
            set inner $y
        } elseif {$y < $m0} {
            set inner $m0
        } elseif {$y > $m1} {
            set inner $m1
        }
        to_track $net $slot_x $inner
    }
}

# A column whose two gates carry one net gets one poly line across the rows
# and one gate contact, on the row nearer the net's track.
proc shared_gate {column} {
    lassign $column pmos nmos
    if {$pmos eq "-" || $nmos eq "-"} { return "" }
    set net [lindex $pmos 2]
    if {$net ne [lindex $nmos 2] || $net in {VDD VSS}} { return "" }
    return $net
}
proc contact_row {column} {
    global pc_p_y pc_n_y
    lassign $column pmos nmos
    set y [track_y [lindex $pmos 2]]
    return [expr {abs($y - $pc_n_y) < abs($y - $pc_p_y) ? "n" : "p"}]
}

# channels and gates
set p_left ""
set p_right 0
foreach entry $placed {
    lassign $entry column left column_gate right column_length
    set shared [shared_gate $column]
    if {$shared ne ""} {
        set p_w [set [lindex $column 0 4]]
        set n_w [set [lindex $column 1 4]]
        set length [expr {min([set [lindex $column 0 5]], [set [lindex $column 1 5]])}]
        set gate [gate_start $column_gate $column_length $length]
        rect poly $gate [expr {$p_top - $p_w - $rule(poly_ext)}] [expr {$gate + $length}] [expr {$n_bottom + $n_w + $rule(poly_ext)}]
        set strip_centre [expr {$gate + $length / 2.0}]
        set contact_kind [contact_row $column]
        foreach device $column kind {p n} {
            if {[lindex $device 0] in $crossed} { set contact_kind $kind }
        }
    }
    foreach device $column kind {p n} {
        if {$device eq "-"} continue
        lassign $device name left_net gate_net right_net width_name length_name
        set width [set $width_name]
        set length [set $length_name]
        set gate [gate_start $column_gate $column_length $length]
        set x0 [expr {$left - $rule(cont_encl)}]
        set x1 [expr {$right + $rule(cont) + $rule(cont_encl)}]
        # A device alone in its column whose gate net runs outside the rows
        # takes its gate contact beyond its own diffusion, so that its strap
        # stays clear of the grants between the rows.
        set alone [expr {"-" in $column}]
        set outer_p [expr {$p_top - $width - $rule(cont_act) - $rule(cont) / 2.0}]
        set outer_n [expr {$n_bottom + $width + $rule(cont_act) + $rule(cont) / 2.0}]
        if {$kind eq "p"} {
            rect pdiff $x0 [expr {$p_top - $width}] $x1 $p_top
            if {$alone && [track_y $gate_net] < $outer_p} {
                set pc_y $outer_p
                rect poly $gate $pc_y [expr {$gate + $length}] [expr {$p_top + $rule(poly_ext)}]
            } else {
                set pc_y $pc_p_y
                rect poly $gate [expr {$p_top - $width - $rule(poly_ext)}] [expr {$gate + $length}] $pc_y
            }
            if {$p_left eq ""} { set p_left $x0 }
            set p_right $x1
        } else {
            rect ndiff $x0 $n_bottom $x1 [expr {$n_bottom + $width}]
            if {$alone && [track_y $gate_net] > $outer_n} {
                set pc_y $outer_n
                rect poly $gate [expr {$n_bottom - $rule(poly_ext)}] [expr {$gate + $length}] $pc_y
            } else {
                set pc_y $pc_n_y
                rect poly $gate $pc_y [expr {$gate + $length}] [expr {$n_bottom + $width + $rule(poly_ext)}]
            }
        }
        if {$shared ne "" && $kind ne $contact_kind} continue

        # The gate contact is centred on the gate. In a column of two
        # lengths it is centred on the strip across the rows instead, because
        # on the longer gate it would leave a poly notch beside the strip.
        set cut_x [expr {$gate + $length / 2.0 - $rule(cont) / 2.0}]
        if {$shared ne ""} { set cut_x [expr {$strip_centre - $rule(cont) / 2.0}] }
        if {$name in $crossed} {
            if {$shared eq ""} {
                error "$name is crossed but shares no gate with its column"
            }
            set jog($name) [list $gate_net $cut_x]
            continue
        }
        poly_contact $cut_x [expr {$pc_y - $rule(cont) / 2.0}]
        claim $gate_net $cut_x [expr {$pc_y - 0.13}] [expr {$pc_y + 0.13}]
        if {$gate_net in {VDD VSS}} {
            error "$name has its gate on $gate_net, which has no track"
        }
        to_track $gate_net $cut_x $pc_y
    }
}

# foot tail, gate and source
set x0 [expr {$foot_x - $foot_w / 2.0}]
set x1 [expr {$foot_x + $foot_w / 2.0}]
rect ndiff $x0 $n_bottom $x1 $foot_end

# a narrow foot takes its gate contacts further out, so that their via pads
# clear the source strap
set cut_offset [expr {max($foot_w / 2.0 + $rule(cont_act), $rule(m1_space) + $pad_half)}]
set cut_left [expr {$foot_x - $cut_offset - $rule(cont)}]
set cut_right [expr {$foot_x + $cut_offset}]
rect poly [expr {$cut_left - $rule(cont_encl)}] [expr {$foot_gate_y - $foot_l / 2.0}] [expr {$cut_right + $rule(cont) + $rule(cont_encl)}] [expr {$foot_gate_y + $foot_l / 2.0}]
set foot_contacts {}
foreach cut_x [list $cut_left $cut_right] {
    poly_contact $cut_x [expr {$foot_gate_y - $rule(cont) / 2.0}]
    claim $foot_gate $cut_x [expr {$foot_gate_y - 0.13}] [expr {$foot_gate_y + 0.13}]
    to_track $foot_gate $cut_x $foot_gate_y
    lappend foot_contacts [list [expr {$cut_x + $rule(cont) / 2.0}] [expr {abs([track_y $foot_gate] - $foot_gate_y)}]]
}

# source, one cut on the axis
diff_contact ndc [expr {$foot_x - $rule(cont) / 2.0}] $foot_contact_y [expr {$foot_contact_y + $rule(cont)}]
strap VSS [expr {$foot_x - $rule(cont) / 2.0}] [expr {$foot_contact_y - $rule(m1_ext)}] [expr {$vss_y + $rail_half}]

# second foot path
set contact_y0 [expr {$path_top + $rule(cont_encl)}]
set contact_y1 [expr {$path_bottom - $rule(cont_encl)}]
set contact_m0 [expr {$contact_y0 - $rule(m1_ext)}]
set contact_m1 [expr {$contact_y1 + $rule(m1_ext)}]
set path_poly {}
set node_xs {}
foreach device $foot_path {
    lassign $device name drain gate_net source
    lassign $path($name) gate_net input input_w side inner outer
    set gate_x0 [expr {min($inner, $outer)}]
    set gate_x1 [expr {max($inner, $outer)}]
    rect poly $gate_x0 [expr {$n_bottom + $input_w}] $gate_x1 [expr {$path_bottom + $rule(poly_ext)}]
    lappend path_poly [list $name $gate_net [expr {abs($inner - $axis)}] [expr {$path_bottom + $rule(poly_ext) - $n_bottom - $input_w}]]

    set outer_x [expr {$side < 0 ? $gate_x0 - $rule(cont_gate) - $rule(cont) : $gate_x1 + $rule(cont_gate)}]
    set outer_edge [expr {$side < 0 ? $outer_x - $rule(cont_encl) : $outer_x + $rule(cont) + $rule(cont_encl)}]
    if {$drain eq $foot_drain} {
        set inner_edge $foot_x
    } else {
        set inner_x [expr {$side < 0 ? $gate_x1 + $rule(cont_gate) : $gate_x0 - $rule(cont_gate) - $rule(cont)}]
        set inner_edge [expr {$side < 0 ? $inner_x + $rule(cont) + $rule(cont_encl) : $inner_x - $rule(cont_encl)}]
        diff_contact ndc $inner_x $contact_y0 $contact_y1
        claim $source $inner_x $contact_m0 $contact_m1
        strap $source $inner_x $contact_m0 [expr {$vss_y + $rail_half}]
    }
    rect ndiff $outer_edge $path_top $inner_edge $path_bottom
    diff_contact ndc $outer_x $contact_y0 $contact_y1
    claim $path_node $outer_x $contact_m0 $contact_m1
    strap $path_node $outer_x [expr {$path_line_y - $rule(cont) / 2.0}] $contact_m0
    lappend node_xs $outer_x
    set node_x($side) $outer_x
    set node_device($side) $name
}
set x0 [tcl::mathfunc::min {*}$node_xs]
set x1 [tcl::mathfunc::max {*}$node_xs]
rect metal1 $x0 [expr {$path_line_y - $rule(cont) / 2.0}] [expr {$x1 + $rule(cont)}] [expr {$path_line_y + $rule(cont) / 2.0}]
add_length $path_node metal1 [expr {$x1 - $x0}]

# Crossed gates and their jogs. A jog must merge with the via pad on its
# drain strap or clear it by metal1 space.
set clearance [expr {$jog_gap - $rule(cont) / 2.0 - $pad_half}]
if {$clearance > 1e-6 && $clearance < $rule(m1_space) - 1e-6} {
    error "jog_gap [format %.3f $jog_gap] leaves [format %.3f $clearance] um between a jog and a via pad"
}
set jog_rows {}
foreach name $crossed sign {-1 1} {
    lassign $jog($name) net cut_x
    set y [expr {[track_y $net] + $sign * $jog_gap}]
    lappend jog_rows $y
    poly_contact $cut_x [expr {$y - $rule(cont) / 2.0}]
    claim $net $cut_x [expr {$y - 0.13}] [expr {$y + 0.13}]
}
set jog_top [tcl::mathfunc::max {*}$jog_rows]
set jog_bottom [tcl::mathfunc::min {*}$jog_rows]

# each jog runs to the nearest contacted drain of its net
array set jog_drain {}
foreach name $crossed {
    lassign $jog($name) net cut_x
    set target ""
    foreach key [array names slot_net] {
        if {$slot_net($key) ne $net || ![contacted $key]} continue
        set slot_x [lindex [split $key ,] 1]
        if {$target eq "" || abs($slot_x - $cut_x) < abs([lindex $target 1] - $cut_x)} {
            set target [split $key ,]
        }
    }
    if {$target eq ""} {
        error "$name has no drain of $net to jog to"
    }
    lassign $target kind slot_x
    set track [track_y $net]
    if {$kind eq "p"} {
        strap $net $slot_x $track $jog_top
    } else {
        strap $net $slot_x $jog_bottom $track
    }
    set jog_drain($name) $slot_x
}

set space [expr {$rule(m1_space) - 1e-6}]
foreach name $crossed y $jog_rows {
    lassign $jog($name) net cut_x
    set x0 [expr {min($jog_drain($name), $cut_x)}]
    set x1 [expr {max($jog_drain($name), $cut_x)}]
    foreach key [array names column_use] {
        if {$key <= $x0 - $rule(cont) - $space || $key >= $x1 + $rule(cont) + $space} continue
        foreach use $column_use($key) {
            lassign $use other a b
            if {$other ne $net && $a < $y + $rule(cont) / 2.0 + $space && $b > $y - $rule(cont) / 2.0 - $space} {
                error "the jog of $name meets $other at x [format %.3f $key]"
            }
        }
    }
    rect metal1 $x0 [expr {$y - $rule(cont) / 2.0}] [expr {$x1 + $rule(cont)}] [expr {$y + $rule(cont) / 2.0}]
    add_length $net metal1 [expr {$x1 - $x0}]
}

# tracks from their first via to their last, ports out to the cell edges
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set x0 [expr {[lindex $xs 0] - $pad_half}]
    set x1 [expr {[lindex $xs end] + $pad_half}]
    if {$net in $ports_left} { set x0 0 }
    if {$net in $ports_right} { set x1 $cell_x1 }
    set span($net) [list $x0 $x1]
    if {![info exists metal1_um($net)]} { set metal1_um($net) 0.0 }
}

# The foot's gate net keeps its track between the foot's two gate
# contacts. Its driver gets a piece of the same track that ends in a via2
# feed_step from the driver's nearest via, and metal3 joins that via2 to one
# on the axis.
set via2_half 0.20
array set driver_span {}
set net $foot_gate
set contact_xs [lmap contact $foot_contacts {lindex $contact 0}]
set first [lindex $contact_xs 0]
set last [lindex $contact_xs end]
set driver_xs {}
foreach x $reach($net) {
    if {abs($x - $first) > 1e-6 && abs($x - $last) > 1e-6} { lappend driver_xs $x }
}
set driver_xs [lsort -real -unique $driver_xs]
if {$driver_xs eq ""} {
    error "$net has no driver apart from $foot_name"
}
if {[lindex $driver_xs 0] > $last} {
    set drop [expr {[lindex $driver_xs 0] - $feed_step}]
    set driver_span($net) [list [expr {$drop - $via2_half}] [expr {[lindex $driver_xs end] + $pad_half}]]
} elseif {[lindex $driver_xs end] < $first} {
    set drop [expr {[lindex $driver_xs end] + $feed_step}]
    set driver_span($net) [list [expr {[lindex $driver_xs 0] - $pad_half}] [expr {$drop + $via2_half}]]
} else {
    error "the driver of $net lies under $foot_name"
}
set span($net) [list [expr {$first - $pad_half}] [expr {$last + $pad_half}]]
set y [track_y $net]
via2 $foot_x $y
via2 $drop $y

# metal2 at via2 pad height between the gate contacts leaves no notch
# between their pads and the via2 pad
rect metal2 [expr {$first - $pad_half}] [expr {$y - $via2_half}] [expr {$last + $pad_half}] [expr {$y + $via2_half}]
rect metal3 $foot_x [expr {$y - $track_half}] $drop [expr {$y + $track_half}]
add_length $net metal3 [expr {abs($drop - $foot_x)}]
set feed_um {}
foreach contact $foot_contacts {
    lassign $contact x strap
    lappend feed_um [list $strap [expr {abs($x - $foot_x)}]]
}

# Reset of the path's node. A reset narrower than its contacts gets a
# dogbone with its channel along the foot's side of the path, and its
# contact ends step out 0.07 um clear of the gate.
if {$reset_drain ne $path_node} {
    error "$reset_name has its drain on $reset_drain, not on $path_node"
}
if {$reset_gate ne $foot_gate} {
    error "$reset_name has its gate on $reset_gate, not on $foot_gate"
}
if {$reset_source ne $foot_source} {
    error "$reset_name has its source on $reset_source, not on $foot_source"
}
if {$reset_w > $path_w + 1e-6} {
    error [format "%s is %.3f um wide and the path leaves %.3f um" $reset_name $reset_w $path_w]
}
set reset_side [expr {[lindex $driver_xs 0] > $foot_x ? -1 : 1}]
set outer_x $node_x($reset_side)
set reset_gap [expr {$reset_w < $contact_w - 1e-6 ? 0.14 : $rule(cont_gate)}]
if {$reset_side < 0} {
    set gate_x1 [expr {$outer_x - $reset_gap}]
    set gate_x0 [expr {$gate_x1 - $reset_l}]
    set source_x [expr {$gate_x0 - $reset_gap - $rule(cont)}]
    set pad_x [expr {$cut_left + $rule(cont) / 2.0}]
} else {
    set gate_x0 [expr {$outer_x + $rule(cont) + $reset_gap}]
    set gate_x1 [expr {$gate_x0 + $reset_l}]
    set source_x [expr {$gate_x1 + $reset_gap}]
    set pad_x [expr {$cut_right + $rule(cont) / 2.0}]
}

# The source strap must clear the metal1 of every other net by metal1
# space. Metal1 of its own net closer than that is joined to it.
set space [expr {$rule(m1_space) - 1e-6}]
set strap_y0 $contact_m0
set strap_y1 [expr {$vss_y + $rail_half}]
foreach key [array names column_use] {
    foreach use $column_use($key) {
        lassign $use other a b overhang
        set use_x0 [expr {$key - $overhang}]
        set use_x1 [expr {$key + $rule(cont) + $overhang}]
        if {$use_x0 >= $source_x + $rule(cont) + $space || $use_x1 <= $source_x - $space} continue
        if {$a >= $strap_y1 + $space || $b <= $strap_y0 - $space} continue
        if {$other ne $reset_source} {
            error "the source of $reset_name meets $other at x [format %.3f $key]"
        }
        set x0 [expr {$use_x0 < $source_x ? $use_x1 : $source_x + $rule(cont)}]
        set x1 [expr {$use_x0 < $source_x ? $source_x : $use_x0}]
        if {$x1 > $x0} {
            rect metal1 $x0 [expr {max($a, $strap_y0)}] $x1 [expr {min($b, $strap_y1)}]
        }
    }
}

rect ndiff [expr {$source_x - $rule(cont_encl)}] $path_top [expr {$source_x + $rule(cont) + $rule(cont_encl)}] $path_bottom
rect ndiff $source_x [expr {$path_bottom - $reset_w}] $outer_x $path_bottom
diff_contact ndc $source_x $contact_y0 $contact_y1
claim $reset_source $source_x $contact_m0 $contact_m1
strap $reset_source $source_x $strap_y0 $strap_y1

set pad_half_x [expr {$rule(cont) / 2.0 + $rule(cont_encl)}]
rect poly $gate_x0 [expr {$path_bottom - $reset_w - $rule(poly_ext)}] $gate_x1 $reset_poly_y1
rect poly [expr {min($gate_x0, $pad_x - $pad_half_x)}] $reset_poly_y0 [expr {max($gate_x1, $pad_x + $pad_half_x)}] $reset_poly_y1
rect poly [expr {$pad_x - $pad_half_x}] [expr {min($foot_gate_y, $reset_poly_y0)}] [expr {$pad_x + $pad_half_x}] [expr {max($foot_gate_y, $reset_poly_y1)}]
set reset_poly_um [expr {abs(($gate_x0 + $gate_x1) / 2.0 - $pad_x)}]

# metal2 pieces of a net, each with its name
proc pieces {net} {
    global span driver_span
    set result [list [concat $span($net) [list $net]]]
    if {[info exists driver_span($net)]} {
        lappend result [concat $driver_span($net) [list "the feed of $net"]]
    }
    return $result
}

# Each matched pair gets equal metal: the shorter track runs on past its
# last via by the difference, to the right where its track leaves room and
# else to the left.
proc track_room {net} {
    global tracks span track_of cell_x1
    lassign $span($net) x0 x1
    set left 0.0
    set right $cell_x1
    foreach other [lindex $tracks $track_of($net)] {
        if {$other eq $net || ![info exists span($other)]} continue
        foreach piece [pieces $other] {
            lassign $piece a b
            if {$a >= $x1} { set right [expr {min($right, $a - 0.21)}] }
            if {$b <= $x0} { set left [expr {max($left, $b + 0.21)}] }
        }
    }
    list [expr {$x0 - $left}] [expr {$right - $x1}]
}
foreach pair $matched_pairs {
    set total {}
    foreach net $pair {
        lassign $span($net) x0 x1
        lappend total [expr {$metal1_um($net) + $x1 - $x0}]
    }
    lassign $pair first second
    lassign $total first_um second_um
    set short [expr {$first_um < $second_um ? $first : $second}]
    set extra [expr {abs($first_um - $second_um)}]
    lassign $span($short) x0 x1
    lassign [track_room $short] left_room right_room
    if {$extra <= $right_room + 1e-6} {
        set span($short) [list $x0 [expr {$x1 + $extra}]]
    } elseif {$extra <= $left_room + 1e-6} {
        set span($short) [list [expr {$x0 - $extra}] $x1]
    } else {
        error "$short would need [format %.2f $extra] um more track to match $pair, and its track has no room"
    }
}

foreach net [lsort [array names span]] {
    set y [track_y $net]
    foreach piece [pieces $net] {
        lassign $piece x0 x1
        rect metal2 $x0 [expr {$y - $track_half}] $x1 [expr {$y + $track_half}]
        add_length $net metal2 [expr {$x1 - $x0}]
    }
}

# shared tracks must leave metal2 space between their nets
foreach entry $tracks {
    if {$entry in {pmos nmos}} continue
    set list {}
    foreach net $entry {
        lappend list {*}[pieces $net]
    }
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        set gap [expr {[lindex $list $i 0] - [lindex $list $i-1 1]}]
        if {$gap < 0.21 - 1e-6} {
            error "[lindex $list $i-1 2] and [lindex $list $i 2] share a track [format %.3f $gap] um apart"
        }
    }
}

foreach pair $matched_pairs {
    foreach net $pair {
        puts [format "equal metal %s: metal1 %.3f um, metal2 %.3f um" $net $metal1_um($net) $metal2_um($net)]
    }
}
puts [format "foot %s: drain %s bare on the axis, %.3f um off" $foot_name $foot_drain [expr {abs($foot_x - $axis)}]]
foreach contact $feed_um side {left right} {
    puts [format "feed %s to the %s gate contact of %s: metal1 %.3f um, metal2 %.3f um, metal3 %.3f um" $foot_gate $side $foot_name {*}$contact [expr {abs($drop - $foot_x)}]]
}

foreach entry $path_poly {
    puts [format "foot path %s on %s: gate %.3f um from the axis, poly %.3f um past its input nmos" {*}$entry]
}
puts [format "foot path node %s: metal1 %.3f um" $path_node $metal1_um($path_node)]
puts [format "foot reset %s on %s: beyond %s, %s of the axis, gate poly %.3f um from the %s gate contact of %s" \
    $reset_name $reset_drain $node_device($reset_side) [expr {$reset_side < 0 ? "left" : "right"}] \
    $reset_poly_um [expr {$reset_side < 0 ? "left" : "right"}] $foot_name]

# a pin that would leave a notch short of metal2 space before its nearest
# via pad runs on over the pad
foreach net $ports_left {
    set y [track_y $net]
    set x1 0.50
    set pad [expr {[tcl::mathfunc::min {*}$reach($net)] - $pad_half}]
    if {$pad - $x1 < 0.21} { set x1 [expr {max($x1, $pad + 2 * $pad_half)}] }
    pin $net metal2 0 [expr {$y - $pad_half}] $x1 [expr {$y + $pad_half}]
}
foreach net $ports_right {
    set y [track_y $net]
    set x0 [expr {$cell_x1 - 0.50}]
    set pad [expr {[tcl::mathfunc::max {*}$reach($net)] + $pad_half}]
    if {$x0 - $pad < 0.21} { set x0 [expr {min($x0, $pad - 2 * $pad_half)}] }
    pin $net metal2 $x0 [expr {$y - $pad_half}] $cell_x1 [expr {$y + $pad_half}]
}

# rails, well and ties
rect metal1 0 [expr {$vdd_y - $rail_half}] $cell_x1 [expr {$vdd_y + $rail_half}]
rect metal1 0 [expr {$vss_y - $rail_half}] $cell_x1 [expr {$vss_y + $rail_half}]
rect nwell [expr {$p_left - $rule(well_encl)}] 0 [expr {$p_right + $rule(well_encl)}] [expr {$p_top + $rule(well_encl)}]
rect nsd $p_left [expr {$vdd_y - 0.15}] $p_right [expr {$vdd_y + 0.15}]
rect nsc [expr {$p_left + 0.07}] [expr {$vdd_y - 0.08}] [expr {$p_right - 0.07}] [expr {$vdd_y + 0.08}]
rect psd 0.30 [expr {$vss_y - 0.15}] [expr {$cell_x1 - 0.30}] [expr {$vss_y + 0.15}]
rect psc 0.37 [expr {$vss_y - 0.08}] [expr {$cell_x1 - 0.37}] [expr {$vss_y + 0.08}]
pin VDD metal1 0 [expr {$vdd_y - $rail_half}] 0.50 [expr {$vdd_y + $rail_half}]
pin VSS metal1 0 [expr {$vss_y - $rail_half}] 0.50 [expr {$vss_y + $rail_half}]
puts [format "cell size %.2f x %.2f um" $cell_x1 [expr {$vss_y + $rail_half}]]

finish tdc_latch
quit -noprompt
