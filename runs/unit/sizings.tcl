# usage: tclsh runs/unit/sizings.tcl
#
# Writes the element and unit sizes that runs/unit.md characterises, one
# sizing file each, into runs/unit. The converted-edge devices (the first
# inverter's nmos and the second inverter's pmos) are the starting sizes of
# commit 41fba85 times 1, 2 and 3, the restoring devices are narrow, and the
# latch is the committed one.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. cusvern sizing.tcl]

set latch [cusvern::sizing::read_all [file join $here .. .. sizing tdc16.tcl]]
foreach name [dict keys $latch] {
    if {![string match latch_* $name]} {
        dict unset latch $name
    }
}

foreach factor {1 2 3} {
    foreach length {0.20 0.26 0.40} {
        set sizes [dict create trim_n 16 skew_units 0 unit_w 0.30 unit_l $length element_l 0.13]
        foreach line {clock data} {
            dict set sizes ${line}_wn1 [format %.2f [expr {0.50 * $factor}]]
            dict set sizes ${line}_wp1 0.50
            dict set sizes ${line}_wn2 0.20
            dict set sizes ${line}_wp2 [format %.2f [expr {0.80 * $factor}]]
        }
        dict set sizes data_speedup_w 0.30
        set sizes [dict merge $sizes $latch]
        set name [format "k%d_l%03d" $factor [expr {round($length * 100)}]]
        cusvern::sizing::write [file join $here $name.tcl] \
            [list "written by runs/unit/sizings.tcl for runs/unit.md" \
                "converted-edge devices $factor times the starting sizes, unit 0.30 x $length um"] $sizes
    }
}
