source [file join [file dirname [file normalize [info script]]] lib.tcl]

load tdc_latch -silent
drc off

set length $latch_l
set wp_max [tcl::mathfunc::max $latch_wp $latch_out_wp]
set wn_max [tcl::mathfunc::max $latch_wn $latch_out_wn]

# rows, as in the stage cell: VDD rail, PMOS, two routing levels, NMOS, VSS rail
set tap_y0 0.31
set tap_y1 [expr {$tap_y0 + 0.30}]
set vdd_y [expr {($tap_y0 + $tap_y1) / 2.0}]
set p_y0 [expr {$tap_y1 + 0.35}]
set p_y1 [expr {$p_y0 + $wp_max}]
set low_y [expr {$p_y1 + 0.40}]
set high_y [expr {$low_y + 0.45}]
set n_y0 [expr {$high_y + 0.60}]
set n_y1 [expr {$n_y0 + $wn_max}]
set vss_y [expr {$n_y1 + 0.50}]
set rail_half 0.22
set cut_low [expr {$low_y - $rule(cont) / 2.0}]
set cut_high [expr {$high_y - $rule(cont) / 2.0}]

proc to_vdd {x top} {
    rect metal1 $x [expr {$::vdd_y - $::rail_half}] [expr {$x + $::rule(cont)}] [expr {$top - 0.02}]
}
proc to_vss {x bottom} {
    rect metal1 $x [expr {$bottom + 0.02}] [expr {$x + $::rule(cont)}] [expr {$::vss_y + $::rail_half}]
}
proc strip {x y0 y1} {
    rect metal1 $x $y0 [expr {$x + $::rule(cont)}] $y1
}

# output inverter Q, drain on the outer side
set q_x 0.60
lassign [mos_row p $q_x $p_y0 $latch_out_wp $length {c c}] q_slots q_gates q_x1
mos_row n $q_x $n_y0 $latch_out_wn $length {c c}
set q_gate [lindex $q_gates 0]
rect poly $q_gate $p_y0 [expr {$q_gate + $length}] $n_y0
lassign $q_slots q_drain q_source
to_vdd $q_source [expr {$p_y0 + $latch_out_wp}]
to_vss $q_source $n_y0
strip $q_drain [expr {$p_y0 + 0.02}] [expr {$n_y0 + $latch_out_wn - 0.02}]
poly_contact [expr {$q_gate + 0.07}] $cut_low

# One NAND of the arbiter: PMOS in parallel, NMOS in series, with the stack's
# VSS end on the outer side. The output leaves on the given routing level.
# Returns {slots gates right_edge}.
proc nand {x vss_slot level} {
    global p_y0 n_y0 latch_wp latch_wn length
    lassign [mos_row p $x $p_y0 $latch_wp $length {c c c}] slots gates x1
    mos_row n $x $n_y0 $latch_wn $length {c - c}
    foreach gate $gates {
        rect poly $gate $p_y0 [expr {$gate + $length}] $n_y0
    }
    lassign $slots s0 s1 s2
    set n_out [expr {$vss_slot == 0 ? $s2 : $s0}]
    to_vdd $s0 [expr {$p_y0 + $latch_wp}]
    to_vdd $s2 [expr {$p_y0 + $latch_wp}]
    to_vss [lindex $slots $vss_slot] $n_y0
    strip $s1 [expr {$p_y0 + 0.02}] [expr {$level + 0.08}]
    strip $n_out [expr {$level - 0.08}] [expr {$n_y0 + $latch_wn - 0.02}]
    return [list $slots $gates $x1]
}

# first NAND: C and QB2 in, QB1 out, C next to VSS in the stack
set nand1_x [expr {$q_x1 + 0.40}]
lassign [nand $nand1_x 0 $low_y] p1_slots gates1 nand1_x1
lassign $gates1 c_gate qb2_gate

# second NAND, mirrored: QB1 and D in, QB2 out
set nand2_x [expr {$nand1_x1 + 0.40}]
lassign [nand $nand2_x 2 $high_y] p2_slots gates2 nand2_x1
lassign $gates2 qb1_gate d_gate
set t0 [lindex $p2_slots 0]

# balance inverter QN, drain on the outer side
set qn_x [expr {$nand2_x1 + 0.40}]
lassign [mos_row p $qn_x $p_y0 $latch_out_wp $length {c c}] qn_slots qn_gates qn_x1
mos_row n $qn_x $n_y0 $latch_out_wn $length {c c}
set qn_gate [lindex $qn_gates 0]
rect poly $qn_gate $p_y0 [expr {$qn_gate + $length}] $n_y0
lassign $qn_slots qn_source qn_drain
to_vdd $qn_source [expr {$p_y0 + $latch_out_wp}]
to_vss $qn_source $n_y0
strip $qn_drain [expr {$p_y0 + 0.02}] [expr {$n_y0 + $latch_out_wn - 0.02}]
poly_contact [expr {$qn_gate - 0.10}] $cut_high
set cell_x1 [expr {$qn_x1 + 0.60}]

# QB1 on the low level: Q inverter gate, first NAND output, second NAND gate
poly_contact [expr {$qb1_gate - 0.10}] $cut_low
rect metal1 [expr {$q_gate + 0.07}] [expr {$low_y - 0.08}] [expr {$qb1_gate + 0.06}] [expr {$low_y + 0.08}]

# QB2 on the high level, then on metal2 back to the first NAND gate
rect metal1 $t0 [expr {$high_y - 0.08}] [expr {$qn_gate + 0.06}] [expr {$high_y + 0.08}]
poly_contact [expr {$qb2_gate - 0.10}] $cut_high
set qb2_via_y [expr {$high_y + 0.30}]
rect metal1 [expr {$qb2_gate - 0.10}] $high_y [expr {$qb2_gate + 0.06}] $qb2_via_y
via1 [expr {$qb2_gate - 0.10}] $qb2_via_y
via1 [expr {$t0 + 0.08}] $qb2_via_y
rect metal1 [expr {$t0 - 0.07}] [expr {$high_y - 0.08}] [expr {$t0 + 0.23}] $qb2_via_y
rect metal2 [expr {$qb2_gate - 0.25}] [expr {$qb2_via_y - 0.15}] [expr {$t0 + 0.23}] [expr {$qb2_via_y + 0.15}]

# inputs on metal2 from the cell edges
poly_contact [expr {$c_gate - 0.10}] $cut_high
set c_via_x [expr {$c_gate - 0.35}]
rect metal1 $c_via_x [expr {$high_y - 0.13}] [expr {$c_gate + 0.06}] [expr {$high_y + 0.13}]
via1 $c_via_x $high_y
pin C metal2 0 [expr {$high_y - 0.15}] [expr {$c_via_x + 0.15}] [expr {$high_y + 0.15}]

poly_contact [expr {$d_gate + 0.07}] $cut_low
set d_via_x [expr {$d_gate + 0.50}]
rect metal1 [expr {$d_gate + 0.07}] [expr {$low_y - 0.13}] $d_via_x [expr {$low_y + 0.13}]
via1 $d_via_x $low_y
pin D metal2 [expr {$d_via_x - 0.15}] [expr {$low_y - 0.15}] $cell_x1 [expr {$low_y + 0.15}]

box [snap $q_drain]um [snap $n_y0]um [snap [expr {$q_drain + $rule(cont)}]]um [snap [expr {$n_y0 + $latch_out_wn - 0.02}]]um
label Q c metal1
port make

# rails, well and ties
rect metal1 0 [expr {$vdd_y - $rail_half}] $cell_x1 [expr {$vdd_y + $rail_half}]
rect metal1 0 [expr {$vss_y - $rail_half}] $cell_x1 [expr {$vss_y + $rail_half}]
rect nwell [expr {$q_x - $rule(well_encl)}] 0 [expr {$qn_x1 + $rule(well_encl)}] [expr {$p_y1 + $rule(well_encl)}]
rect nsd $q_x $tap_y0 $qn_x1 $tap_y1
rect nsc [expr {$q_x + 0.07}] [expr {$tap_y0 + 0.07}] [expr {$qn_x1 - 0.07}] [expr {$tap_y1 - 0.07}]
rect psd 0.30 [expr {$vss_y - 0.15}] [expr {$cell_x1 - 0.30}] [expr {$vss_y + 0.15}]
rect psc 0.37 [expr {$vss_y - 0.08}] [expr {$cell_x1 - 0.37}] [expr {$vss_y + 0.08}]
pin VDD metal1 0 [expr {$vdd_y - $rail_half}] 0.50 [expr {$vdd_y + $rail_half}]
pin VSS metal1 0 [expr {$vss_y - $rail_half}] 0.50 [expr {$vss_y + $rail_half}]

finish tdc_latch
quit -noprompt
