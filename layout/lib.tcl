# drawing helpers for the tdc16 layout generators, in um on the 5 nm grid

set layout_dir [file dirname [file normalize [info script]]]
if {[info exists env(CUSVERN_SIZING)] && $env(CUSVERN_SIZING) ne ""} {
    set sizing_file $env(CUSVERN_SIZING)
} else {
    set sizing_file [file join $layout_dir .. sizing tdc16.tcl]
}
source $sizing_file

# rules of the kit that the generators space by
array set rule {
    act_space   0.21
    poly_ext    0.18
    cont        0.16
    cont_encl   0.07
    cont_gate   0.11
    cont_act    0.14
    m1_space    0.18
    m1_ext      0.05
    via1        0.20
    via_ext     0.05
    m2_width    0.20
    well_encl   0.31
    well_space  0.31
}

# mirror about y = mirror_axis while mirror_on is set
set mirror_on 0
set mirror_axis 0.0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc map_y {y} {
    if {$::mirror_on} { return [expr {2.0 * $::mirror_axis - $y}] }
    return $y
}

proc rect {layer x0 y0 x1 y1} {
    set ya [map_y $y0]
    set yb [map_y $y1]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    box [snap $x0]um [snap $ya]um [snap $x1]um [snap $yb]um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# via1 with metal1 and metal2 pads, centred on (x, y)
proc via1 {x y} {
    set half [expr {$::rule(via1) / 2.0}]
    set pad [expr {$half + $::rule(via_ext)}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 with metal2 and metal3 pads
proc via2 {x y} {
    set half [expr {$::rule(via1) / 2.0}]
    set pad 0.20
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# diffusion contact column with metal1 running past both ends
proc diff_contact {type x0 y0 y1} {
    set x1 [expr {$x0 + $::rule(cont)}]
    rect $type $x0 $y0 $x1 $y1
    rect metal1 $x0 [expr {$y0 - $::rule(m1_ext)}] $x1 [expr {$y1 + $::rule(m1_ext)}]
}

# poly contact whose cut sits at (x0, y0), metal1 running past it in y
proc poly_contact {x0 y0} {
    set c $::rule(cont)
    set e $::rule(cont_encl)
    rect poly [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x0 + $c + $e}] [expr {$y0 + $c + $e}]
    rect pc $x0 $y0 [expr {$x0 + $c}] [expr {$y0 + $c}]
    rect metal1 $x0 [expr {$y0 - $::rule(m1_ext)}] [expr {$x0 + $c}] [expr {$y0 + $c + $::rule(m1_ext)}]
}

# Transistor with a vertical gate and a contact column on each side.
# The active spans x0 to the returned right edge and y0 to y0 + width.
# Returns {left_contact_x gate_x right_contact_x right_edge}.
proc mos {kind x0 y0 width length} {
    set c $::rule(cont)
    set e $::rule(cont_encl)
    set g $::rule(cont_gate)
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set gate_x [expr {$x0 + $e + $c + $g}]
    set right_x [expr {$gate_x + $length + $g}]
    set x1 [expr {$right_x + $c + $e}]
    set y1 [expr {$y0 + $width}]
    rect $diff $x0 $y0 $x1 $y1
    rect poly $gate_x [expr {$y0 - $::rule(poly_ext)}] [expr {$gate_x + $length}] [expr {$y1 + $::rule(poly_ext)}]
    diff_contact $cont [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$y1 - $e}]
    diff_contact $cont $right_x [expr {$y0 + $e}] [expr {$y1 - $e}]
    return [list [expr {$x0 + $e}] $gate_x $right_x $x1]
}

# Island of several gates in a row. Pattern lists each diffusion slot as
# c (contacted) or - (bare), so the gates line up with a contacted island.
# Returns {slot_x ...} {gate_x ...} and the right edge.
proc mos_row {kind x0 y0 width length pattern} {
    set c $::rule(cont)
    set e $::rule(cont_encl)
    set g $::rule(cont_gate)
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set y1 [expr {$y0 + $width}]
    set slots {}
    set gates {}
    set x [expr {$x0 + $e}]
    foreach slot $pattern {
        lappend slots $x
        if {$slot eq "c"} {
            diff_contact $cont $x [expr {$y0 + $e}] [expr {$y1 - $e}]
        }
        set gate_x [expr {$x + $c + $g}]
        lappend gates $gate_x
        set x [expr {$gate_x + $length + $g}]
    }
    set gates [lrange $gates 0 end-1]
    set x1 [expr {[lindex $slots end] + $c + $e}]
    rect $diff $x0 $y0 $x1 $y1
    foreach gate_x $gates {
        rect poly $gate_x [expr {$y0 - $::rule(poly_ext)}] [expr {$gate_x + $length}] [expr {$y1 + $::rule(poly_ext)}]
    }
    return [list $slots $gates $x1]
}

proc mos_pitch {length} {
    return [expr {2 * ($::rule(cont_encl) + $::rule(cont) + $::rule(cont_gate)) + $length}]
}

proc finish {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "magic drc: $count errors in $cell"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 3] { puts "    at $b" }
    }
    file mkdir build/gds
    gds write build/gds/$cell.gds
    puts "wrote build/gds/$cell.gds"
}
