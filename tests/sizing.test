package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cusvern sizing.tcl]
set cases [file join $root tests cases sizing]

proc unit_check {path} {
    cusvern::sizing::unit_problems [cusvern::sizing::read $path {unit_w unit_l trim_n}]
}

test sizing-unit-committed "the committed unit and its half-width copy are legal" -body {
    unit_check [file join $root sizing tdc16.tcl]
} -result {}

test sizing-unit-at-limit "a 0.30 um unit passes" -body {
    unit_check [file join $cases unit_030.tcl]
} -result {}

test sizing-unit-narrow "a 0.29 um unit fails" -body {
    unit_check [file join $cases unit_029.tcl]
} -result {{unit_w is 0.29 um, below 0.30 um} {half of unit_w is 0.145 um, below the kit's 0.15 um}}

test sizing-unit-off-grid "a unit whose half is off the grid fails" -body {
    unit_check [file join $cases unit_off_grid.tcl]
} -result {{half of unit_w is 0.1525 um, off the 5 nm grid}}

test sizing-missing-file "a missing sizing file is an error" -body {
    unit_check [file join $cases no_such_sizing.tcl]
} -returnCodes error -match glob -result "no sizing file at *"

test sizing-garbled "an unbalanced sizing file is an error" -body {
    unit_check [file join $cases garbled.tcl]
} -returnCodes error -match glob -result "cannot read *"

test sizing-missing-name "a sizing without unit_w is an error" -body {
    unit_check [file join $cases no_unit_w.tcl]
} -returnCodes error -match glob -result "* does not set unit_w"

test sizing-not-a-number "a width that is no number is an error" -body {
    unit_check [file join $cases unit_text.tcl]
} -returnCodes error -match glob -result "* sets unit_w to 'wide', which is no number"

cleanupTests
