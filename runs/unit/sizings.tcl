# usage: tclsh runs/unit/sizings.tcl
#
# Writes the element and unit sizes that runs/unit.md characterises, one
# sizing file each, into runs/unit. The converted-edge devices (the first
# inverter's nmos and the second inverter's pmos) are the starting sizes of
# commit 41fba85 times 1, 2 and 3, the restoring devices are narrow, and the
# latch is the committed one. Beside them, the symmetric starting elements of
# that commit, as drawn and twice as wide, with the unit of k2_l020.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. cusvern sizing.tcl]

set latch [cusvern::sizing::read_all [file join $here .. .. sizing tdc16.tcl]]
foreach name [dict keys $latch] {
    if {![string match latch_* $name]} {
        dict unset latch $name
    }
}

# one sizing file of elements with the given first and second inverter
# widths, wn1 wp1 wn2 wp2, on both lines
proc element_sizing {name elements length text} {
    global here latch
    lassign $elements wn1 wp1 wn2 wp2
    set sizes [dict create trim_n 16 skew_units 0 unit_w 0.30 unit_l $length element_l 0.13]
    foreach line {clock data} {
        foreach device {wn1 wp1 wn2 wp2} {
            dict set sizes ${line}_$device [format %.2f [set $device]]
        }
    }
    dict set sizes data_speedup_w 0.30
    cusvern::sizing::write [file join $here $name.tcl] \
        [list "written by runs/unit/sizings.tcl for runs/unit.md" $text] [dict merge $sizes $latch]
}

foreach factor {1 2 3} {
    foreach length {0.20 0.26 0.40} {
        element_sizing [format "k%d_l%03d" $factor [expr {round($length * 100)}]] \
            [list [expr {0.50 * $factor}] 0.50 0.20 [expr {0.80 * $factor}]] $length \
            "converted-edge devices $factor times the starting sizes, unit 0.30 x $length um"
    }
}
element_sizing symmetric {0.50 1.00 0.40 0.80} 0.20 "symmetric starting elements, unit 0.30 x 0.20 um"
element_sizing symmetric2 {1.00 2.00 0.80 1.60} 0.20 "symmetric starting elements twice as wide, unit 0.30 x 0.20 um"
