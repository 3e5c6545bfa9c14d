package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cusvern]
package require cusvern

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "fails: $result"
    }
    return $result
}

proc rounded {fit} {
    dict map {key value} $fit {format %.6f $value}
}

# a corner's figures with the given residuals of its two fits
proc corner {name clock data} {
    dict create corner $name clock_residual $clock data_residual $data
}

test fit-exact "an exact line is recovered" -body {
    rounded [cusvern::fit::line {0 1 2 3 4} {109.3 113.32 117.34 121.36 125.38}]
} -result {slope 4.020000 intercept 109.300000 residual 0.000000}

test fit-negative-slope "a falling line keeps its sign" -body {
    rounded [cusvern::fit::line {4 3 2 1 0} {-2 -1 0 1 2}]
} -result {slope -1.000000 intercept 2.000000 residual 0.000000}

# a middle point lifted by d moves the mean by d/5, so its residual is 0.8 d
test fit-residual "the residual is the worst distance from the line" -body {
    rounded [cusvern::fit::line {0 1 2 3 4} {100 104 108.5 112 116}]
} -result {slope 4.000000 intercept 100.100000 residual 0.400000}

test fit-flag-just-past "a point just past the residual tolerance is flagged" -body {
    set fit [cusvern::fit::line {0 1 2 3 4} {100 104 108.1252 112 116}]
    cusvern::characterise::flagged [dict create tt [corner tt [dict get $fit residual] 0.0]]
} -result {{tt: the clock delay fit leaves 0.1002 ps at a point, above 0.1 ps}}

test fit-flag-just-inside "a point just inside the tolerance is not flagged" -body {
    set fit [cusvern::fit::line {0 1 2 3 4} {100 104 108.1248 112 116}]
    cusvern::characterise::flagged [dict create tt [corner tt [dict get $fit residual] 0.0]]
} -result {}

test fit-flag-data "the data fit is flagged as well" -body {
    cusvern::characterise::flagged [dict create ss_hot [corner ss_hot 0.01 0.35]]
} -result {{ss_hot: the data delay fit leaves 0.3500 ps at a point, above 0.1 ps}}

test fit-flag-nan "a residual that is no number is flagged" -body {
    llength [cusvern::characterise::flagged [dict create tt [corner tt NaN 0.0]]]
} -result 1

test fit-too-few "two points give no residual" -body {
    outcome {cusvern::fit::line {0 1} {1 2}}
} -result "fails: 2 points, a fit with a residual needs at least 3"

test fit-unequal "unequal lists fail" -body {
    outcome {cusvern::fit::line {0 1 2} {1 2}}
} -result "fails: 3 x values against 2 y values"

test fit-one-load "one load repeated gives no slope" -body {
    outcome {cusvern::fit::line {2 2 2} {1 2 3}}
} -result "fails: every point has x = 2.0, so no slope can be fitted"

test fit-garbled "a value that is no number fails" -body {
    outcome {cusvern::fit::line {0 1 2} {1 two 3}}
} -result "fails: point (1, two) is no pair of numbers"

foreach {order items} {
    rising  {{corner fast clock_rise_ps 70.4} {corner tt clock_rise_ps 111.0} {corner slow clock_rise_ps 181.9}}
    falling {{corner slow clock_rise_ps 181.9} {corner tt clock_rise_ps 111.0} {corner fast clock_rise_ps 70.4}}
} {
    test fit-least-$order "the least value wins, listed $order" -body {
        dict get [cusvern::fit::least $items clock_rise_ps] corner
    } -result fast

    test fit-greatest-$order "the greatest value wins, listed $order" -body {
        dict get [cusvern::fit::greatest $items clock_rise_ps] corner
    } -result slow
}

test fit-pick-tie "of equal values the first wins" -body {
    dict get [cusvern::fit::least {{corner a x 1} {corner b x 1}} x] corner
} -result a

test fit-pick-empty "an empty list fails" -body {
    outcome {cusvern::fit::greatest {} x}
} -result "fails: nothing to pick x from"

test fit-pick-garbled "a value that is no number fails the pick" -body {
    outcome {cusvern::fit::least {{corner a x 1} {corner b x fast}} x}
} -result "fails: x = 'fast' is no number"

test fit-pick-missing "an item without the key fails the pick" -body {
    outcome {cusvern::fit::least {{corner a x 1} {corner b}} x}
} -result "fails: an item has no x"

cleanupTests
