source [file join [file dirname [file normalize [info script]]] lib.tcl]

load tdc_stage -silent
drc off

if {![info exists skew_units]} {
    error "$sizing_file does not set skew_units"
}
if {![regexp {^[-+]?[0-9]+$} $skew_units]} {
    error "$sizing_file sets skew_units to '$skew_units', which is no whole number"
}
scan $skew_units %d skew_units

set length $element_l
# snapped, so that a device exactly as wide as its contacts counts as wide
set contact_w [snap [expr {$rule(cont) + 2 * $rule(cont_encl)}]]
set wp_max [tcl::mathfunc::max $clock_wp1 $clock_wp2 $data_wp1 $data_wp2 $contact_w]
set wn_max [tcl::mathfunc::max $clock_wn1 $clock_wn2 $data_wn1 $data_wn2 $data_speedup_w $contact_w]

# Once one element device is narrower than its contacts, every element
# device stands its contacts off the gate by 0.14 um, as the bank's dogbones
# do, so that the gates of a column stay in line.
set element_widths [list $clock_wn1 $clock_wp1 $clock_wn2 $clock_wp2 $data_wn1 $data_wp1 $data_wn2 $data_wp2]
if {$data_speedup_w > 0} { lappend element_widths $data_speedup_w }
set gate_gap [expr {[tcl::mathfunc::min {*}$element_widths] < $contact_w ? 0.14 : $rule(cont_gate)}]
set pitch [expr {[mos_pitch $length] + 2 * ($gate_gap - $rule(cont_gate))}]

# a unit narrower than its contacts gets a dogbone island
set slot_w [tcl::mathfunc::max $unit_w $contact_w]
set unit_pitch [expr {$slot_w + $rule(act_space)}]
set unit_cont_gap [expr {$unit_w < $contact_w ? 0.14 : $rule(cont_gate)}]
set unit_reach [expr {$unit_l / 2.0 + $unit_cont_gap + $rule(cont) + $rule(cont_encl)}]

# rows of one half, from its VDD rail up to the shared VSS rail
set tap_y0 0.31
set tap_y1 [expr {$tap_y0 + 0.30}]
set vdd_y [expr {($tap_y0 + $tap_y1) / 2.0}]
set rail_half 0.22
set p_y0 [expr {$tap_y1 + 0.35}]
set p_y1 [expr {$p_y0 + $wp_max}]

# The bank sits as low as its enables clear the VDD rail, with the inner
# node's track over its gate strip. The output crosses the bank on track_y.
# The two nodes switch in opposite directions, so their tracks stay inner_gap
# apart, and the cell grows where the rows leave less.
set inner_gap 1.50
set bank_y [expr {$vdd_y + $rail_half + $rule(m1_space) - 0.02 + $unit_reach}]
set pc_y [expr {max($p_y1 + 0.40, $bank_y + $inner_gap - 0.55)}]
set track_y [expr {$pc_y + 0.55}]
set n_y0 [expr {$track_y + 0.30}]
set n_y1 [expr {$n_y0 + $wn_max}]
set vss_y [expr {$n_y1 + 0.50}]

# columns: speed-up slot, first inverter, second inverter, bank
set speedup_x 0.60
set inv1_x [expr {$speedup_x + $pitch + 0.40}]
set inv2_x [expr {$inv1_x + $pitch + 0.40}]
set well_x0 [expr {$inv1_x - $rule(well_encl)}]
set well_x1 [expr {$inv2_x + $pitch + $rule(well_encl)}]
set bank_pc_x [expr {$well_x1 + 0.46}]
set unit_x0 [expr {$bank_pc_x + 0.40}]

# poly contact at the far end of a bank row of this many units
proc bank_end {units} {
    global unit_x0 unit_pitch slot_w
    return [expr {$unit_x0 + ($units - 1) * $unit_pitch + $slot_w + 0.24}]
}

# the skew units follow the trim units of their own row only
set clock_skew [expr {max($skew_units, 0)}]
set data_skew [expr {max(-$skew_units, 0)}]
set cell_x1 [expr {[bank_end [expr {$trim_n + abs($skew_units)}]] + 1.30}]
set vdd_strap_x [expr {$cell_x1 - 0.40}]

proc half_rails {} {
    global tap_y0 tap_y1 vdd_y vss_y rail_half cell_x1 inv1_x inv2_x pitch well_x0 well_x1 p_y1 rule
    rect metal1 0 [expr {$vdd_y - $rail_half}] $cell_x1 [expr {$vdd_y + $rail_half}]
    rect nwell $well_x0 0 $well_x1 [expr {$p_y1 + $rule(well_encl)}]
    rect nsd $inv1_x $tap_y0 [expr {$inv2_x + $pitch}] $tap_y1
    rect nsc [expr {$inv1_x + 0.07}] [expr {$tap_y0 + 0.07}] [expr {$inv2_x + $pitch - 0.07}] [expr {$tap_y1 - 0.07}]
}

# Element device, drawn as mos draws it but with gate_gap between its
# contacts and its gate. A device narrower than its contacts gets a dogbone:
# its channel runs along y0, and both contact ends step out to the contact
# width 0.07 um clear of the gate.
proc element_mos {kind x0 y0 width} {
    global length gate_gap contact_w rule
    set c $rule(cont)
    set e $rule(cont_encl)
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set gate_x [expr {$x0 + $e + $c + $gate_gap}]
    set right_x [expr {$gate_x + $length + $gate_gap}]
    set x1 [expr {$right_x + $c + $e}]
    set y1 [expr {$y0 + max($width, $contact_w)}]
    rect $diff $x0 $y0 $x1 [expr {$y0 + $width}]
    if {$width < $contact_w} {
        rect $diff $x0 $y0 [expr {$gate_x - 0.07}] $y1
        rect $diff [expr {$gate_x + $length + 0.07}] $y0 $x1 $y1
    }
    rect poly $gate_x [expr {$y0 - $rule(poly_ext)}] [expr {$gate_x + $length}] [expr {$y0 + $width + $rule(poly_ext)}]
    diff_contact $cont [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$y1 - $e}]
    diff_contact $cont $right_x [expr {$y0 + $e}] [expr {$y1 - $e}]
    return [list [expr {$x0 + $e}] $gate_x $right_x $x1]
}

# One element with its bank: two inverters and, on the data line, the
# speed-up device. The input, the output and the enables are labelled as
# ports, the inner node as a net.
proc element {in_name mid_name out_name enable_name wn1 wp1 wn2 wp2 speedup_w skew} {
    global length pitch p_y0 n_y0 pc_y track_y bank_y vdd_y vss_y rail_half rule
    global speedup_x inv1_x inv2_x bank_pc_x unit_x0 unit_pitch unit_w unit_l trim_n
    global cell_x1 slot_w unit_reach contact_w
    set units [expr {$trim_n + $skew}]
    set bank_pc_right [bank_end $units]

    # inverters
    lassign [element_mos p $inv1_x $p_y0 $wp1] p1_s p1_g p1_d
    lassign [element_mos n $inv1_x $n_y0 $wn1] n1_s n1_g n1_d
    lassign [element_mos p $inv2_x $p_y0 $wp2] p2_s p2_g p2_d
    lassign [element_mos n $inv2_x $n_y0 $wn2] n2_s n2_g n2_d
    foreach gate [list $p1_g $p2_g] wn [list $wn1 $wn2] {
        rect poly $gate [expr {$p_y0 - $rule(poly_ext)}] [expr {$gate + $length}] [expr {$n_y0 + $wn + $rule(poly_ext)}]
    }

    # sources to the rails
    foreach x [list $p1_s $p2_s] wp [list $wp1 $wp2] {
        rect metal1 $x [expr {$vdd_y - $rail_half}] [expr {$x + $rule(cont)}] [expr {$p_y0 + $wp - 0.02}]
    }
    foreach x [list $n1_s $n2_s] {
        rect metal1 $x [expr {$n_y0 + 0.02}] [expr {$x + $rule(cont)}] [expr {$vss_y + $rail_half}]
    }

    # drains joined across the gap
    foreach x [list $p1_d $p2_d] wn [list $wn1 $wn2] {
        rect metal1 $x [expr {$p_y0 + 0.02}] [expr {$x + $rule(cont)}] [expr {$n_y0 + $wn - 0.02}]
    }

    # input: poly contact on the speed-up column, poly bar to the first gate
    set in_pc_x [expr {$speedup_x + 0.20}]
    set cut_y [expr {$pc_y - $rule(cont) / 2.0}]
    poly_contact $in_pc_x $cut_y
    rect poly [expr {$in_pc_x - 0.07}] [expr {$pc_y - 0.15}] [expr {$p1_g + $length}] [expr {$pc_y + 0.15}]
    rect metal1 0.07 [expr {$pc_y - 0.08}] [expr {$in_pc_x + $rule(cont)}] [expr {$pc_y + 0.08}]
    via1 0.215 $pc_y
    pin $in_name metal2 0 [expr {$pc_y - 0.15}] 0.50 [expr {$pc_y + 0.15}]

    # middle node to the second gate, cut kept clear of the output drain
    set mid_pc_x [expr {$p2_g - 0.10}]
    poly_contact $mid_pc_x $cut_y
    rect metal1 $p1_d [expr {$pc_y - 0.08}] [expr {$mid_pc_x + $rule(cont)}] [expr {$pc_y + 0.08}]

    # output from the second drains along track_y, down to pc_y at the right edge
    set drain_x [expr {$p2_d + $rule(cont) / 2.0}]
    set out_jog_x [expr {$cell_x1 - 0.80}]
    via1 $drain_x $track_y
    rect metal2 [expr {$drain_x - 0.145}] [expr {$track_y - 0.15}] [expr {$out_jog_x + 0.15}] [expr {$track_y + 0.15}]
    rect metal2 [expr {$out_jog_x - 0.15}] [expr {$pc_y - 0.15}] [expr {$out_jog_x + 0.15}] [expr {$track_y + 0.15}]
    rect metal2 [expr {$out_jog_x - 0.15}] [expr {$pc_y - 0.15}] $cell_x1 [expr {$pc_y + 0.15}]
    pin $out_name metal2 [expr {$cell_x1 - 0.50}] [expr {$pc_y - 0.15}] $cell_x1 [expr {$pc_y + 0.15}]

    # speed-up pull-up: drain on VDD, gate on the input, source on the output
    if {$speedup_w > 0} {
        lassign [element_mos n $speedup_x $n_y0 $speedup_w] f_s f_g f_d
        set f_y1 [expr {$n_y0 + max($speedup_w, $contact_w)}]
        rect poly $f_g [expr {$pc_y - 0.15}] [expr {$f_g + $length}] $n_y0
        rect metal1 $f_d [expr {$vdd_y - $rail_half}] [expr {$f_d + $rule(cont)}] [expr {$f_y1 - 0.02}]
        set strap_x [expr {$f_s + $rule(cont) / 2.0}]
        rect metal1 $f_s $track_y [expr {$f_s + $rule(cont)}] [expr {$f_y1 - 0.02}]
        via1 $strap_x $track_y
        rect metal2 [expr {$strap_x - 0.145}] [expr {$track_y - 0.15}] [expr {$drain_x + 0.145}] [expr {$track_y + 0.15}]
    }

    # inner node on its own track, from the first drains over the bank
    set mid_x [expr {$p1_d + $rule(cont) / 2.0}]
    set left_via_x [expr {$bank_pc_x - 0.36}]
    set right_via_x [expr {$bank_pc_right + 0.55}]
    via1 $mid_x $bank_y
    via1 $left_via_x $bank_y
    via1 $right_via_x $bank_y
    rect metal2 [expr {$mid_x - 0.145}] [expr {$bank_y - 0.15}] [expr {$right_via_x + 0.145}] [expr {$bank_y + 0.15}]

    # named at the drains, where the extracted netlist puts the net's own node
    rect metal2 [expr {$mid_x - 0.145}] [expr {$bank_y - 0.15}] [expr {$mid_x + 0.145}] [expr {$bank_y + 0.15}]
    label $mid_name c metal2

    # trim and skew units: one gate strip across their islands, fed from both ends
    set strip_y0 [expr {$bank_y - $unit_l / 2.0}]
    set strip_y1 [expr {$bank_y + $unit_l / 2.0}]
    set island_y0 [expr {$bank_y - $unit_reach}]
    set island_y1 [expr {$bank_y + $unit_reach}]
    set bank_cut_y [expr {$bank_y - $rule(cont) / 2.0}]
    poly_contact $bank_pc_x $bank_cut_y
    poly_contact $bank_pc_right $bank_cut_y
    rect metal1 $left_via_x [expr {$bank_y - 0.08}] [expr {$bank_pc_x + $rule(cont)}] [expr {$bank_y + 0.08}]
    rect metal1 $bank_pc_right [expr {$bank_y - 0.08}] $right_via_x [expr {$bank_y + 0.08}]
    rect poly [expr {$bank_pc_x - 0.07}] $strip_y0 [expr {$bank_pc_right + 0.23}] $strip_y1
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$unit_x0 + $unit * $unit_pitch}]
        set channel_x [expr {$x + ($slot_w - $unit_w) / 2.0}]
        rect ndiff $channel_x $island_y0 [expr {$channel_x + $unit_w}] $island_y1
        rect ndiff $x $island_y0 [expr {$x + $slot_w}] [expr {$strip_y0 - 0.07}]
        rect ndiff $x [expr {$strip_y1 + 0.07}] [expr {$x + $slot_w}] $island_y1
        set cx [expr {$x + ($slot_w - $rule(cont)) / 2.0}]
        rect ndc $cx [expr {$island_y0 + 0.07}] [expr {$cx + $rule(cont)}] [expr {$island_y0 + 0.23}]
        rect ndc $cx [expr {$island_y1 - 0.23}] [expr {$cx + $rule(cont)}] [expr {$island_y1 - 0.07}]
        if {$unit < $trim_n} {
            pin "$enable_name\[$unit\]" metal1 $cx [expr {$island_y0 + 0.02}] [expr {$cx + $rule(cont)}] [expr {$island_y1 - 0.02}]
        } else {
            rect metal1 $cx [expr {$island_y0 + 0.02}] [expr {$cx + $rule(cont)}] $vss_y
        }
    }

    # VDD from this half's rail up to the strap
    via1 $::vdd_strap_x $vdd_y
    via2 $::vdd_strap_x $vdd_y
}

# data half, bottom
half_rails
element DI DM DO TD $data_wn1 $data_wp1 $data_wn2 $data_wp2 $data_speedup_w $data_skew

# clock half, mirrored about the shared VSS rail
set mirror_on 1
set mirror_axis $vss_y
half_rails
element CI CM CO TC $clock_wn1 $clock_wp1 $clock_wn2 $clock_wp2 0 $clock_skew
set mirror_on 0

# shared VSS rail with its substrate ties
rect metal1 0 [expr {$vss_y - $rail_half}] $cell_x1 [expr {$vss_y + $rail_half}]
rect psd 0.30 [expr {$vss_y - 0.15}] [expr {$cell_x1 - 0.30}] [expr {$vss_y + 0.15}]
rect psc 0.37 [expr {$vss_y - 0.08}] [expr {$cell_x1 - 0.37}] [expr {$vss_y + 0.08}]
pin VSS metal1 0 [expr {$vss_y - $rail_half}] 0.50 [expr {$vss_y + $rail_half}]

# VDD strap joining the two halves
set top_vdd [expr {2.0 * $vss_y - $vdd_y}]
rect metal3 [expr {$vdd_strap_x - 0.145}] [expr {$vdd_y - 0.145}] [expr {$vdd_strap_x + 0.145}] [expr {$top_vdd + 0.145}]
pin VDD metal1 0 [expr {$vdd_y - $rail_half}] 0.50 [expr {$vdd_y + $rail_half}]

finish tdc_stage
quit -noprompt
