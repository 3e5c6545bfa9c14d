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

# a characterisation row with the steps of unit tag t
proc row {corner sample width clock data} {
    dict create corner $corner sample $sample seed [expr {$sample + 1}] width_ps $width \
        step_clock_t_ps $clock step_data_t_ps $data
}

# a direct-run sample whose banks add the given delays at codes 0 to n
proc swept {corner sample width clock data} {
    set codes {}
    for {set code 0} {$code < [llength $clock]} {incr code} {
        lappend codes $code
    }
    dict create corner $corner sample $sample seed [expr {$sample + 1}] width_ps $width codes $codes \
        clock_rise_ps $clock data_rise_ps $data clock_fall_ps $clock data_fall_ps $data
}

# delays from 100 ps rising by step at every code up to bank
proc ramp {bank step} {
    set delays {}
    for {set code 0} {$code <= $bank} {incr code} {
        lappend delays [expr {100.0 + $code * $step}]
    }
    return $delays
}

proc options {bank {scaled 0} {spare 1}} {
    dict create lsb_ps 10 scaled $scaled bank $bank spare $spare step_min_ps 0.5 step_max_ps 3
}

proc covered {table} {
    lmap row $table {dict get $row covered}
}

# scaling

# two values at +a and -a have sigma a*sqrt(2), so the factor is 4*sqrt(2)
test select-scale-two "two values are pushed out to 4 sigma" -body {
    set result [cusvern::select::scale {1.0 -1.0}]
    list [format %.4f [dict get $result factor]] [lmap value [dict get $result scaled] {format %.4f $value}]
} -result {5.6569 {5.6569 -5.6569}}

test select-scale-never-shrinks "a deviation past 4 sigma keeps its size" -body {
    set values [lrepeat 29 0.0]
    lappend values 10.0
    set result [cusvern::select::scale $values]
    list [dict get $result factor] [format %.4f [lindex [dict get $result scaled] end]]
} -result {1.0 10.0000}

test select-scale-grows-every-deviation "every scaled deviation is at least the one it came from" -body {
    set values {3.1 -4.2 0.4 7.7 -1.9 2.2 5.0 -6.3}
    set result [cusvern::select::scale $values]
    set mean [dict get $result mean]
    set shrunk 0
    foreach value $values scaled [dict get $result scaled] {
        if {abs($scaled - $mean) < abs($value - $mean) - 1e-12} {
            incr shrunk
        }
    }
    set largest [tcl::mathfunc::max {*}[lmap value [dict get $result scaled] {expr {abs($value - $mean)}}]]
    list $shrunk [format %.6f [expr {$largest / [dict get $result sigma]}]]
} -result {0 4.000000}

test select-scale-one "one sample gives no sigma and fails" -body {
    outcome {cusvern::select::scale {2.0} "corrections at tt"}
} -result {fails: 1 of corrections at tt, the 4-sigma scaling needs at least 2}

test select-scale-garbled "a value that is no number fails" -body {
    outcome {cusvern::select::scale {1.0 abc 2.0}}
} -result {fails: one of values is 'abc', which is no number}

test select-scale-nan "nan fails" -body {
    outcome {cusvern::select::scale {1.0 NaN}}
} -match glob -result {fails: *no number}

# count from the fitted steps

# corrections +1 and -1 ps scale to +-5.657 ps, 6 units of 1 ps, and one to spare
test select-count "the count covers the scaled extreme with one unit to spare" -body {
    set groups [dict create tt [list [row tt 0 9.0 1.0 1.0] [row tt 1 11.0 1.0 1.0]]]
    set result [cusvern::select::count $groups t 0 10 0.5 3]
    list [dict get $result count] [dict get $result sample]
} -result {7 0}

test select-count-worst-corner "the corner that needs more units sets the count, in both orders" -body {
    set narrow [list [row tt 0 9.0 1.0 1.0] [row tt 1 11.0 1.0 1.0]]
    set wide [list [row ss 0 8.0 1.0 1.0] [row ss 1 12.0 1.0 1.0]]
    set first [cusvern::select::count [dict create tt $narrow ss $wide] t 0 10 0.5 3]
    set second [cusvern::select::count [dict create ss $wide tt $narrow] t 0 10 0.5 3]
    list [dict get $first count] [dict get $first corner] [dict get $second count] [dict get $second corner]
} -result {13 ss 13 ss}

test select-count-step-window "a step just below the window stops the count" -body {
    set groups [dict create tt [list [row tt 0 9.0 1.0 1.0] [row tt 1 11.0 0.499 1.0]]]
    set result [cusvern::select::count $groups t 0 10 0.5 3]
    list [dict get $result count] [dict get $result reason]
} -result {-1 {a step of 0.499 ps lies outside 0.5 to 3 ps}}

test select-count-step-above "a step just above the window stops the count" -body {
    set groups [dict create tt [list [row tt 0 9.0 1.0 3.001] [row tt 1 11.0 1.0 1.0]]]
    dict get [cusvern::select::count $groups t 0 10 0.5 3] count
} -result -1

# all samples short of the LSB, so clock skew centres them
test select-skew-clock "a code width short at every sample is centred by clock skew" -body {
    set groups [dict create tt [list [row tt 0 5.0 1.0 1.0] [row tt 1 7.0 1.0 1.0]]]
    set result [cusvern::select::skew $groups t 10 0.5 3]
    list [dict get $result skew] [dict get $result count]
} -result {4 7}

test select-skew-data "a code width long at every sample is centred by data skew" -body {
    set groups [dict create tt [list [row tt 0 15.0 1.0 1.0] [row tt 1 13.0 1.0 1.0]]]
    set result [cusvern::select::skew $groups t 10 0.5 3]
    list [dict get $result skew] [dict get $result count]
} -result {-4 7}

test select-by-corner-empty "a corner without samples fails" -body {
    outcome {cusvern::select::by_corner [list [row tt 0 9.0 1.0 1.0]] {tt ss}}
} -result {fails: the table holds no sample at ss}

test select-by-corner-unknown "a row of a corner the spec lacks fails" -body {
    outcome {cusvern::select::by_corner [list [row ff 0 9.0 1.0 1.0]] {tt}}
} -result {fails: the table holds corner ff, which the spec does not give}

test select-by-corner-missing "a row without a width fails" -body {
    outcome {cusvern::select::by_corner [list [dict create corner tt sample 0]] {tt}}
} -result {fails: a row of the table has no width_ps}

test select-count-garbled "a garbled width fails" -body {
    set groups [dict create tt [list [row tt 0 9.0 1.0 1.0] [row tt 1 x9 1.0 1.0]]]
    outcome {cusvern::select::count $groups t 0 10 0.5 3}
} -result {fails: width_ps of sample 1 is 'x9', which is no number}

# unit

# a candidate row as weakest and the samples give it
proc unit_row {width length step {half 0.40} {need 0.20} {strong 1.0}} {
    dict create candidate [list $width $length] tag w step_ps $step corner ff_cold \
        strong_ps $strong strong_corner ss_hot half_ps $half half_corner ff_cold need $need need_corner ss_cold
}

test select-unit-greatest "the greatest weakest step that passes is taken, in both orders" -body {
    set rows [list [unit_row 0.30 0.26 0.666] [unit_row 0.30 0.40 0.810] [unit_row 0.30 0.20 0.555]]
    list [dict get [cusvern::select::unit $rows 0.5 3] candidate] [dict get [cusvern::select::unit [lreverse $rows] 0.5 3] candidate]
} -result {{0.30 0.40} {0.30 0.40}}

test select-unit-narrow "a unit below 0.30 um is never taken" -body {
    set rows [list [unit_row 0.25 0.30 0.9] [unit_row 0.40 0.26 0.70]]
    dict get [cusvern::select::unit $rows 0.5 3] candidate
} -result {0.40 0.26}

test select-unit-window-edges "steps just outside the step window leave no unit" -body {
    outcome {cusvern::select::unit [list [unit_row 0.30 0.20 0.499] [unit_row 0.30 0.32 0.70 0.40 0.20 3.001]] 0.5 3}
} -result {fails: no candidate can be the unit: 0.30x0.20 steps 0.499 ps at ff_cold, below step_min_ps; 0.30x0.32 steps 3.001 ps at ss_hot, above step_max_ps}

test select-unit-half-just-above "a half-width copy just above 90 % of step_min_ps is refused" -body {
    outcome {cusvern::select::unit [list [unit_row 0.30 0.26 0.80 0.4501]] 0.5 3}
} -result {fails: no candidate can be the unit: 0.30x0.26 its half-width copy steps 0.4501 ps at ff_cold, above 0.450 ps}

test select-unit-half-just-below "a half-width copy just below 90 % of step_min_ps passes" -body {
    dict get [cusvern::select::unit [list [unit_row 0.30 0.26 0.80 0.4499]] 0.5 3] half_ps
} -result 0.4499

test select-unit-need-just-past "a need per unit just past 0.5 refuses the unit, naming the corner" -body {
    outcome {cusvern::select::unit [list [unit_row 0.30 0.26 0.80 0.40 0.5001]] 0.5 3}
} -result {fails: no candidate can be the unit: 0.30x0.26 its need per drawn unit reaches 0.500 at ss_cold}

test select-unit-need-just-under "a need per unit just under 0.5 is accepted" -body {
    dict get [cusvern::select::unit [list [unit_row 0.30 0.26 0.80 0.40 0.4999]] 0.5 3] need
} -result 0.4999

test select-need "the need per unit is 4 sigma_rel d_off / s" -body {
    format %.4f [cusvern::select::need 0.05 0.5 0.8]
} -result 0.1250

test select-need-zero-step "a step at or below zero gives no need" -body {
    outcome {cusvern::select::need 0.05 0.5 0.0}
} -result {fails: a step of 0.0 ps gives no need per unit}

# fits of two corners with the added-unit figures of tag w300_l260
proc unit_fits {off_clock off_data {first tt}} {
    set tt [dict create clock_rise_ps 50.0 data_rise_ps 50.0 \
        unit_off_clock_w300_l260_ps $off_clock unit_step_clock_w300_l260_ps 1.0 \
        unit_off_data_w300_l260_ps $off_data unit_step_data_w300_l260_ps 1.0]
    set ss [dict create clock_rise_ps 100.0 data_rise_ps 100.0 \
        unit_off_clock_w300_l260_ps 0.5 unit_step_clock_w300_l260_ps 1.0 \
        unit_off_data_w300_l260_ps 0.5 unit_step_data_w300_l260_ps 1.0]
    if {$first eq "tt"} {
        return [dict create tt $tt ss_cold $ss]
    }
    return [dict create ss_cold $ss tt $tt]
}

set summary {{corner tt width_sigma_ps 2.5} {corner ss_cold width_sigma_ps 5.0}}

test select-needs-larger-bank "the need of a corner is the larger of its banks, in both orders" -body {
    set one [lindex [cusvern::select::needs [unit_fits 0.9 0.6] $summary w300_l260] 0]
    set two [lindex [cusvern::select::needs [unit_fits 0.6 0.9] $summary w300_l260] 0]
    list [format %.3f [dict get $one need]] [dict get $one line] [format %.3f [dict get $two need]] [dict get $two line]
} -result {0.180 clock 0.180 data}

test select-needs-corner-order "each corner keeps its own sigma, in both orders of the corners" -body {
    set rows [cusvern::select::needs [unit_fits 0.5 0.5 ss] $summary w300_l260]
    lmap row $rows {format "%s %.3f" [dict get $row corner] [dict get $row need]}
} -result {{ss_cold 0.100} {tt 0.100}}

test select-needs-missing-off "a characterisation without d_off fails" -body {
    set fits [unit_fits 0.5 0.5]
    dict unset fits tt unit_off_data_w300_l260_ps
    outcome {cusvern::select::needs $fits $summary w300_l260}
} -result {fails: the characterisation at tt has no unit_off_data_w300_l260_ps}

test select-needs-garbled-off "a garbled d_off fails" -body {
    outcome {cusvern::select::needs [unit_fits 0.5 0.5x] $summary w300_l260}
} -result {fails: d_off of w300_l260 on the data bank at tt is '0.5x', which is no number}

test select-needs-missing-sigma "a corner without its code-width sigma fails" -body {
    outcome {cusvern::select::needs [unit_fits 0.5 0.5] {{corner tt width_sigma_ps 2.5}} w300_l260}
} -result {fails: no code-width sigma at ss_cold}

test select-weakest "steps and half-width copy are the least and greatest over corners and banks, in both orders" -body {
    set tt {unit_step_clock_w300_l260_ps 1.08 unit_step_data_w300_l260_ps 1.00
        unit_step_clock_w150_l260_ps 0.58 unit_step_data_w150_l260_ps 0.55}
    set sf {unit_step_clock_w300_l260_ps 0.70 unit_step_data_w300_l260_ps 0.666
        unit_step_clock_w150_l260_ps 0.38 unit_step_data_w150_l260_ps 0.39}
    set first [lindex [cusvern::select::weakest [dict create tt $tt sf_cold $sf] {{0.30 0.26}}] 0]
    set second [lindex [cusvern::select::weakest [dict create sf_cold $sf tt $tt] {{0.30 0.26}}] 0]
    lmap row [list $first $second] {
        list [dict get $row step_ps] [dict get $row corner] [dict get $row strong_ps] [dict get $row strong_corner] \
            [dict get $row half_ps] [dict get $row half_corner]
    }
} -result {{0.666 sf_cold 1.08 tt 0.38 sf_cold} {0.666 sf_cold 1.08 tt 0.38 sf_cold}}

test select-weakest-no-half "a candidate whose half-width copy was not simulated fails" -body {
    outcome {cusvern::select::weakest [dict create tt {unit_step_clock_w300_l260_ps 1.0 unit_step_data_w300_l260_ps 1.0}] {{0.30 0.26}}}
} -result {fails: the characterisation at tt has no half-width step of w150_l260 on the clock bank}

# step extremes of bank sweeps

test select-extremes-both-orders "the least first step and the greatest last step, in both orders" -body {
    set ff [dict create clock {10 10.6 11.2 11.9} data {10 10.7 11.3 11.9}]
    set ss [dict create clock {20 21.2 22.5 23.9} data {20 21.3 22.6 23.8}]
    set one [cusvern::select::step_extremes [dict create ff_cold $ff ss_hot $ss]]
    set two [cusvern::select::step_extremes [dict create ss_hot [dict create data [dict get $ss data] clock [dict get $ss clock]] ff_cold $ff]]
    lmap extremes [list $one $two] {
        list [format %.3f [dict get $extremes least step_ps]] [dict get $extremes least corner] [dict get $extremes least line] \
            [format %.3f [dict get $extremes greatest step_ps]] [dict get $extremes greatest corner] [dict get $extremes greatest line] \
            [dict get $extremes greatest code]
    }
} -result {{0.600 ff_cold clock 1.400 ss_hot clock 3} {0.600 ff_cold clock 1.400 ss_hot clock 3}}

test select-extremes-data-first "the least first step on the data bank wins over the clock bank" -body {
    set ff [dict create clock {10 10.7 11.3} data {10 10.55 11.3}]
    dict get [cusvern::select::step_extremes [dict create ff_cold $ff]] least line
} -result data

test select-extremes-just-past "a least step just under step_min_ps and a greatest just over step_max_ps fail" -body {
    set one [cusvern::select::step_extremes [dict create ff_cold {clock {10 10.499 11.5} data {10 10.6 11.2}}]]
    set two [cusvern::select::step_extremes [dict create ss_hot {clock {10 11 14.001} data {10 11 12}}]]
    concat [cusvern::select::step_problems $one 0.5 3] [cusvern::select::step_problems $two 0.5 3]
} -result {{the clock bank steps 0.499 ps at code 1 at ff_cold, below step_min_ps (0.5 ps)} {the clock bank steps 3.001 ps at code 2 at ss_hot, above step_max_ps (3 ps)}}

test select-extremes-inside "steps just inside the window pass" -body {
    set extremes [cusvern::select::step_extremes [dict create tt {clock {10 10.501 13.5} data {10 10.6 11.2}}]]
    cusvern::select::step_problems $extremes 0.5 3
} -result {}

test select-extremes-garbled "a garbled delay fails" -body {
    outcome {cusvern::select::step_extremes [dict create tt {clock {10 x 11} data {10 10.6 11.2}}]}
} -result {fails: a clock delay at tt is 'x', which is no number}

test select-extremes-missing "a corner without its data bank fails" -body {
    outcome {cusvern::select::step_extremes [dict create tt {clock {10 10.6 11.2}}]}
} -result {fails: no data bank at tt}

# coverage of a direct run

# +5.5 ps needs 6 units of 1 ps, so 7 covers with one to spare and 6 does not
test select-coverage-just-enough "a count just enough covers and one fewer does not" -body {
    set seven [dict create tt [list [swept tt 0 4.5 [ramp 7 1.0] [ramp 7 1.0]]]]
    set six [dict create tt [list [swept tt 0 4.5 [ramp 6 1.0] [ramp 6 1.0]]]]
    set enough [lindex [cusvern::select::coverage $seven [options 7]] 0]
    set short [lindex [cusvern::select::coverage $six [options 6]] 0]
    list [dict get $enough covered] [dict get $enough margin_units] [dict get $short covered] [dict get $short margin_units]
} -result {1 1 0 0}

test select-coverage-data-side "a negative correction is taken from the data bank" -body {
    set groups [dict create tt [list [swept tt 0 15.5 [ramp 7 2.0] [ramp 7 1.0]]]]
    set row [lindex [cusvern::select::coverage $groups [options 7]] 0]
    list [dict get $row covered] [dict get $row margin_units] [format %.2f [dict get $row margin_ps]]
} -result {1 1 0.50}

test select-coverage-beyond "a correction beyond the bank has a negative margin" -body {
    set groups [dict create tt [list [swept tt 0 1.0 [ramp 7 1.0] [ramp 7 1.0]]]]
    set row [lindex [cusvern::select::coverage $groups [options 7]] 0]
    list [dict get $row covered] [dict get $row margin_units]
} -result {0 -2}

test select-coverage-negative-step "one negative step breaks the bank" -body {
    set clock [ramp 7 1.0]
    lset clock 4 [expr {[lindex $clock 3] - 0.1}]
    set groups [dict create tt [list [swept tt 0 9.0 $clock [ramp 7 1.0]]]]
    set row [lindex [cusvern::select::coverage $groups [options 7]] 0]
    list [dict get $row monotonic] [dict get $row covered] [format %.2f [dict get $row step_min_ps]]
} -result {0 0 -0.10}

test select-coverage-step-above "a step just above the window uncovers the sample" -body {
    set clock [ramp 7 1.0]
    lset clock 7 [expr {[lindex $clock 6] + 3.001}]
    set groups [dict create tt [list [swept tt 0 9.0 $clock [ramp 7 1.0]]]]
    set row [lindex [cusvern::select::coverage $groups [options 7]] 0]
    list [dict get $row monotonic] [dict get $row covered]
} -result {1 0}

test select-coverage-missing-code "a run without the code the criterion needs fails" -body {
    set sample [dict create corner tt sample 0 seed 1 width_ps 9.0 codes {0 7} \
        clock_rise_ps {100 107} data_rise_ps {100 107}]
    outcome {cusvern::select::coverage [dict create tt [list $sample]] [options 7]}
} -result {fails: tt sample 0: code 6, which the criterion needs, was not simulated}

test select-coverage-garbled "a garbled delay fails" -body {
    set sample [swept tt 0 9.0 {100 101 1o2} {100 101 102}]
    outcome {cusvern::select::coverage [dict create tt [list $sample]] [options 2 0 0]}
} -result {fails: the clock delay of tt sample 0 at code 2 is '1o2', which is no number}

test select-coverage-short-list "fewer delays than codes fails" -body {
    set sample [dict create corner tt sample 0 seed 1 width_ps 9.0 codes {0 1 2} \
        clock_rise_ps {100 101} data_rise_ps {100 101 102}]
    outcome {cusvern::select::coverage [dict create tt [list $sample]] [options 2 0 0]}
} -result {fails: tt sample 0: 2 clock delays for 3 codes}

test select-least-count "the least count follows the sample with the least margin, in both orders" -body {
    set tight [swept tt 0 4.5 [ramp 9 1.0] [ramp 9 1.0]]
    set loose [swept tt 1 8.5 [ramp 9 1.0] [ramp 9 1.0]]
    set first [cusvern::select::coverage [dict create tt [list $tight $loose]] [options 9]]
    set second [cusvern::select::coverage [dict create tt [list $loose $tight]] [options 9]]
    set a [cusvern::select::least_count $first 9 1]
    set b [cusvern::select::least_count $second 9 1]
    list [dict get $a count] [dict get $a worst sample] [dict get $b count] [dict get $b worst sample]
} -result {7 0 7 0}

# the independent run reads two codes and checks the whole reach, unscaled
test select-coverage-reach-only "an unscaled run inside the whole reach passes, just past it fails" -body {
    set inside [dict create corner tt sample 0 seed 1 width_ps 3.0 codes {0 7} clock_rise_ps {100 107} data_rise_ps {100 107}]
    set outside [dict create corner tt sample 1 seed 2 width_ps 2.99 codes {0 7} clock_rise_ps {100 107} data_rise_ps {100 107}]
    covered [cusvern::select::coverage [dict create tt [list $inside $outside]] [options 7 0 0]]
} -result {1 0}

test select-widen "the least pulse widening is found at the end of the clock bank" -body {
    set sample [swept tt 0 9.0 [ramp 3 1.0] [ramp 3 1.0]]
    dict set sample data_fall_ps {101.5 102.5 103.5 104.5}
    dict get [lindex [cusvern::select::coverage [dict create tt [list $sample]] [options 3 0 0]] 0] widen_min_ps
} -result -1.5

# the nominal model over bank count and skew

test select-surface-exact "a bilinear surface through four points is found again" -body {
    set points {}
    foreach bank {10 20} {
        foreach skew {-2 2} {
            lappend points [list $bank $skew [expr {3.0 + 0.5 * $bank - 2.0 * $skew + 0.1 * $bank * $skew}]]
        }
    }
    lmap value [cusvern::select::surface $points] {format %.4f $value}
} -result {3.0000 0.5000 -2.0000 0.1000}

test select-surface-three "three points cannot fix a surface" -body {
    outcome {cusvern::select::surface {{10 0 1} {20 0 2} {10 2 3}}}
} -match glob -result "fails: 3 points*"

test select-surface-flat "points of one bank count do not span the surface" -body {
    outcome {cusvern::select::surface {{10 0 1} {10 1 2} {10 2 3} {10 3 4}}}
} -match glob -result "fails: *do not span*"

test select-surface-garbled "a garbled figure fails" -body {
    outcome {cusvern::select::surface {{10 0 1} {20 0 x} {10 2 3} {20 2 4}}}
} -match glob -result "fails: *no number*"

# a model whose skew, delay and steps are flat in bank and skew
proc flat_model {skew delay step} {
    dict create tt [dict create skew_ps [list $skew 0 0 0] delay_ps [list $delay 0 0 0] \
        step_clock_ps [list $step 0 0 0] step_data_ps [list $step 0 0 0]]
}

proc fits_tt {skew delay step} {
    dict create tt [dict create skew_ps $skew clock_rise_ps [expr {$delay + $skew / 2.0}] \
        data_rise_ps [expr {$delay - $skew / 2.0}] step_clock_t_ps $step step_data_t_ps $step]
}

proc char_row {sample width skew} {
    dict replace [row tt $sample $width 1.0 1.0] skew_ps $skew
}

# A sample 5 ps above the nominal skew, moved to a stage twice as slow whose
# nominal skew is 5 ps: its deviation doubles, 5 + 2*5.
test select-moved-scaled "the deviation from the nominal skew scales with the delay" -body {
    set groups [dict create tt [list [char_row 0 15.0 12.0]]]
    set moved [cusvern::select::moved $groups [fits_tt 10.0 100.0 1.0] t [flat_model 5.0 200.0 0.5] 40 0]
    set moved_row [lindex [dict get $moved tt] 0]
    list [format %.3f [dict get $moved_row width_ps]] [format %.3f [dict get $moved_row step_clock_t_ps]]
} -result {15.000 0.500}

test select-moved-garbled "a sample without a number for its width fails" -body {
    set groups [dict create tt [list [char_row 0 x 12.0]]]
    outcome {cusvern::select::moved $groups [fits_tt 10.0 100.0 1.0] t [flat_model 5.0 200.0 0.5] 40 0}
} -match glob -result "fails: width_ps of tt sample 0*"

# Two samples at +-a give scaled corrections of +-4*sqrt(2)*a around the
# mean. With widths 10 +- 1 at the nominal skew, steps of 1 ps and no latch
# part, the scaled extreme is 5.657 ps, so 6 units and one to spare.
test select-settle-least "the least count that the model covers, one unit to spare" -body {
    set groups [dict create tt [list [char_row 0 11.0 11.0] [char_row 1 9.0 9.0]]]
    set best [cusvern::select::settle $groups [fits_tt 10.0 100.0 1.0] t [flat_model 10.0 100.0 1.0] 10 0.5 3 \
        [cusvern::flow::span 2 20] {0}]
    list [dict get $best count] [dict get $best needed] [dict get $best skew]
} -result {7 7 0}

test select-settle-none "no count within the span fails and names the span" -body {
    set groups [dict create tt [list [char_row 0 11.0 11.0] [char_row 1 9.0 9.0]]]
    outcome {cusvern::select::settle $groups [fits_tt 10.0 100.0 1.0] t [flat_model 10.0 100.0 1.0] 10 0.5 3 \
        [cusvern::flow::span 2 6] {0}}
} -match glob -result "fails: no bank count up to 6 *; closest: 6 units at a drawn skew of 0 units ask for 7, set by tt sample *"

test select-settle-closest-order "the closest miss is the least shortfall whatever the order of the counts" -body {
    set groups [dict create tt [list [char_row 0 11.0 11.0] [char_row 1 9.0 9.0]]]
    list [outcome {cusvern::select::settle $groups [fits_tt 10.0 100.0 1.0] t [flat_model 10.0 100.0 1.0] 10 0.5 3 {2 6 4} {0}}] \
        [outcome {cusvern::select::settle $groups [fits_tt 10.0 100.0 1.0] t [flat_model 10.0 100.0 1.0] 10 0.5 3 {6 2 4} {0}}]
} -match glob -result {{fails: no bank count up to 6 *closest: 6 units at a drawn skew of 0 units ask for 7*} {fails: no bank count up to 6 *closest: 6 units at a drawn skew of 0 units ask for 7*}}

test select-nominal-figures "the nominal figures of a grid run" -body {
    set result {clock_rise_ps 110.0 data_rise_ps 100.0 clock_rise_ps_all 130.0 data_rise_ps_all 116.0}
    cusvern::select::nominal_figures $result 20
} -result {skew_ps 10.0 delay_ps 105.0 step_clock_ps 1.0 step_data_ps 0.8}

test select-nominal-figures-missing "a grid run without the data delay with every unit enabled fails" -body {
    outcome {cusvern::select::nominal_figures {clock_rise_ps 110.0 data_rise_ps 100.0 clock_rise_ps_all 130.0} 20}
} -match glob -result "fails: *data_rise_ps_all*"

cleanupTests
