namespace eval cusvern::select {
    # deviations from the corner mean are scaled so that the largest lies here
    variable sigmas 4.0

    # A unit whose need per drawn unit reaches this would grow the count at
    # least twice as fast as the reach that it buys.
    variable need_max 0.5

    # the half-width copy may step at most this fraction of step_min_ps
    variable half_fraction 0.9

    variable tolerance 1e-9

    # the code width after the shortest low time may move this far from its
    # width after a pause (DR-28)
    variable recovery_max_ps 0.5
}

proc cusvern::select::fail {message} {
    return -code error -errorcode {CUSVERN SELECT} $message
}

# a unit or count that the rules refuse, not a fault of the figures
proc cusvern::select::stop {message} {
    return -code error -errorcode {CUSVERN STOP} $message
}

proc cusvern::select::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$what is '$value', which is no number"
    }
    return $value
}

# Mean and sample sigma of the values, and the values with their deviations
# from the mean scaled up, never down, so that the largest lies at the given
# count of sigmas.
proc cusvern::select::scale {values {what values}} {
    variable sigmas
    set count [llength $values]
    if {$count < 2} {
        fail "$count of $what, the 4-sigma scaling needs at least 2"
    }
    foreach value $values {
        number $value "one of $what"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    set largest 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
        set largest [expr {max($largest, abs($value - $mean))}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set factor 1.0
    if {$largest > 0} {
        set factor [expr {max(1.0, $sigmas * $sigma / $largest)}]
    }
    set scaled [lmap value $values {expr {$mean + $factor * ($value - $mean)}}]
    return [dict create mean $mean sigma $sigma factor $factor scaled $scaled]
}

# Whole units that a correction needs from a bank with the given step. A
# positive correction slows the clock node, a negative one the data node.
proc cusvern::select::units {correction step_clock step_data} {
    variable tolerance
    set step [expr {$correction >= 0 ? $step_clock : $step_data}]
    number $step "a unit step"
    if {$step <= 0} {
        fail "a unit step of $step ps cannot reach a correction of $correction ps"
    }
    return [expr {max(0, int(ceil(abs($correction) / $step - $tolerance)))}]
}

# The corrections of one corner's samples at skew_units drawn units, before
# scaling. Drawn units on the clock node widen the code, on the data node
# they narrow it.
proc cusvern::select::corrections {rows tag skew lsb_ps} {
    set values {}
    foreach row $rows {
        set width [number [dict get $row width_ps] "width_ps of sample [dict get $row sample]"]
        set clock [dict get $row step_clock_${tag}_ps]
        set data [dict get $row step_data_${tag}_ps]
        if {$skew >= 0} {
            set width [expr {$width + $skew * $clock}]
        } else {
            set width [expr {$width + $skew * $data}]
        }
        lappend values [expr {$lsb_ps - $width}]
    }
    return $values
}

# Rows of a table grouped by corner, in the order of the corners given.
proc cusvern::select::by_corner {rows corners} {
    set groups [dict create]
    foreach name $corners {
        dict set groups $name {}
    }
    foreach row $rows {
        foreach key {corner sample width_ps} {
            if {![dict exists $row $key]} {
                fail "a row of the table has no $key"
            }
        }
        set name [dict get $row corner]
        if {![dict exists $groups $name]} {
            fail "the table holds corner $name, which the spec does not give"
        }
        dict lappend groups $name $row
    }
    dict for {name group} $groups {
        if {[llength $group] == 0} {
            fail "the table holds no sample at $name"
        }
    }
    return $groups
}

# The least bank count that covers every scaled sample of every corner with
# one unit to spare, for one unit and one drawn skew, from the fitted steps of
# the characterisation. Returns the count with the sample that sets it.
proc cusvern::select::count {groups tag skew lsb_ps step_min_ps step_max_ps} {
    set worst {}
    dict for {name rows} $groups {
        set scaling [scale [corrections $rows $tag $skew $lsb_ps] "corrections at $name"]
        foreach row $rows scaled [dict get $scaling scaled] {
            set clock [number [dict get $row step_clock_${tag}_ps] "the clock step of $name sample [dict get $row sample]"]
            set data [number [dict get $row step_data_${tag}_ps] "the data step of $name sample [dict get $row sample]"]
            foreach step [list $clock $data] {
                if {$step < $step_min_ps - 1e-12 || $step > $step_max_ps + 1e-12} {
                    return [dict create count -1 corner $name sample [dict get $row sample] \
                        reason "a step of [format %.3f $step] ps lies outside $step_min_ps to $step_max_ps ps"]
                }
            }
            set units [units $scaled $clock $data]
            if {$worst eq "" || $units > [dict get $worst units]} {
                set worst [dict create units $units corner $name sample [dict get $row sample] scaled $scaled]
            }
        }
    }
    return [dict replace $worst count [expr {[dict get $worst units] + 1}] reason ""]
}

# The drawn skew in units that gives the least count. Equal counts go to the
# smaller skew, and then to the clock node.
proc cusvern::select::skew {groups tag lsb_ps step_min_ps step_max_ps} {
    set start [count $groups $tag 0 $lsb_ps $step_min_ps $step_max_ps]
    if {[dict get $start count] < 0} {
        return [dict replace $start skew 0]
    }
    set best [dict replace $start skew 0]
    set reach [dict get $start count]
    for {set size 1} {$size <= $reach} {incr size} {
        foreach skew [list $size [expr {-$size}]] {
            set result [count $groups $tag $skew $lsb_ps $step_min_ps $step_max_ps]
            if {[dict get $result count] >= 0 && [dict get $result count] < [dict get $best count]} {
                set best [dict replace $result skew $skew]
            }
        }
    }
    return $best
}

# The least or greatest of a figure over the corners and both banks of the
# fits, with its corner and bank. The first of equal values wins.
proc cusvern::select::extreme {fits prefix tag order what} {
    set best ""
    dict for {name figures} $fits {
        foreach line {clock data} {
            set key ${prefix}_${line}_${tag}_ps
            if {![dict exists $figures $key]} {
                fail "the characterisation at $name has no $what of $tag on the $line bank"
            }
            set value [number [dict get $figures $key] "the $what of $tag on the $line bank at $name"]
            if {$best eq "" || [expr "\$value $order [dict get $best value]"]} {
                set best [dict create value $value corner $name line $line]
            }
        }
    }
    if {$best eq ""} {
        fail "no corner to judge $tag at"
    }
    return $best
}

# Every candidate with its weakest and strongest step on the converted edge
# and the weakest step of its half-width copy, over the corners and both
# banks without mismatch, each simulated as one unit added to the stage's
# bank at code 0.
proc cusvern::select::weakest {fits candidates} {
    set table {}
    foreach candidate $candidates {
        set tag [cusvern::bench::tag $candidate]
        set weak [extreme $fits unit_step $tag < step]
        set strong [extreme $fits unit_step $tag > step]
        set half [extreme $fits unit_step [cusvern::bench::tag [cusvern::characterise::half $candidate]] < "half-width step"]
        lappend table [dict create candidate $candidate tag $tag \
            step_ps [dict get $weak value] corner [dict get $weak corner] \
            strong_ps [dict get $strong value] strong_corner [dict get $strong corner] \
            half_ps [dict get $half value] half_corner [dict get $half corner]]
    }
    return $table
}

# The need that one more drawn unit adds to the count: a disabled unit adds
# d_off to the element, whose sigma grows with it by sigma_rel, and the 4-sigma
# correction that this asks for is paid in steps s.
proc cusvern::select::need {sigma_rel off step} {
    variable sigmas
    number $sigma_rel "sigma_rel"
    number $off "d_off"
    number $step "the step"
    if {$step <= 0} {
        fail "a step of $step ps gives no need per unit"
    }
    return [expr {$sigmas * $sigma_rel * $off / $step}]
}

# The need per drawn unit of a candidate at every corner, on both banks. The
# code-width sigma of a corner's samples over its nominal element delay is
# sigma_rel. A corner that the summary lacks is an error.
proc cusvern::select::needs {fits summary tag} {
    set sigmas [dict create]
    foreach row $summary {
        dict set sigmas [dict get $row corner] [dict get $row width_sigma_ps]
    }
    set table {}
    dict for {name figures} $fits {
        if {![dict exists $sigmas $name]} {
            fail "no code-width sigma at $name"
        }
        set delay [expr {([number [dict get $figures clock_rise_ps] "the clock delay at $name"] \
            + [number [dict get $figures data_rise_ps] "the data delay at $name"]) / 2.0}]
        set sigma_rel [expr {[number [dict get $sigmas $name] "the code-width sigma at $name"] / $delay}]
        set row [dict create corner $name sigma_rel $sigma_rel need 0.0 line ""]
        foreach line {clock data} {
            foreach key [list unit_off_${line}_${tag}_ps unit_step_${line}_${tag}_ps] {
                if {![dict exists $figures $key]} {
                    fail "the characterisation at $name has no $key"
                }
            }
            set off [number [dict get $figures unit_off_${line}_${tag}_ps] "d_off of $tag on the $line bank at $name"]
            set step [dict get $figures unit_step_${line}_${tag}_ps]
            set value [need $sigma_rel $off $step]
            dict set row off_${line}_ps $off
            dict set row step_${line}_ps $step
            dict set row need_${line} $value
            if {[dict get $row line] eq "" || $value > [dict get $row need]} {
                dict set row need $value
                dict set row line $line
            }
        }
        lappend table $row
    }
    return $table
}

# The reasons why a candidate row cannot be the unit, empty when it can. The
# row holds the figures of weakest and, where the samples ran, its greatest
# need over the corners (need, need_corner).
proc cusvern::select::reasons {row step_min_ps step_max_ps} {
    variable need_max
    variable half_fraction
    set reasons {}
    lassign [dict get $row candidate] width length
    if {$width < $cusvern::sizing::unit_width_min - 1e-9} {
        lappend reasons "narrower than $cusvern::sizing::unit_width_min um"
    }
    if {[dict get $row step_ps] < $step_min_ps - 1e-12} {
        lappend reasons [format "steps %.3f ps at %s, below step_min_ps" [dict get $row step_ps] [dict get $row corner]]
    }
    if {[dict get $row strong_ps] > $step_max_ps + 1e-12} {
        lappend reasons [format "steps %.3f ps at %s, above step_max_ps" [dict get $row strong_ps] [dict get $row strong_corner]]
    }
    set limit [expr {$half_fraction * $step_min_ps}]
    if {[dict get $row half_ps] > $limit + 1e-12} {
        lappend reasons [format "its half-width copy steps %.4f ps at %s, above %.3f ps" \
            [dict get $row half_ps] [dict get $row half_corner] $limit]
    }
    if {[dict exists $row need] && [dict get $row need] >= $need_max - 1e-12} {
        lappend reasons [format "its need per drawn unit reaches %.3f at %s" [dict get $row need] [dict get $row need_corner]]
    }
    return $reasons
}

# The unit: of the candidates without a reason against them, the one with
# the greatest weakest step. The half-width rule caps the step from above, and
# the greatest leaves the most room above step_min_ps for the mismatch of the
# samples.
proc cusvern::select::unit {rows step_min_ps step_max_ps} {
    set passing {}
    set refused {}
    foreach row $rows {
        set why [reasons $row $step_min_ps $step_max_ps]
        if {[llength $why] == 0} {
            lappend passing $row
        } else {
            lappend refused "[join [dict get $row candidate] x] [join $why {, }]"
        }
    }
    if {[llength $passing] == 0} {
        stop "no candidate can be the unit: [join $refused {; }]"
    }
    return [cusvern::fit::greatest $passing step_ps]
}

# The least step of the banks at their first code over the corners, and the
# greatest at their last code. banks holds, by corner, the rising delays of
# each bank at codes 0 to N.
proc cusvern::select::step_extremes {banks} {
    set least ""
    set greatest ""
    dict for {name lines} $banks {
        foreach line {clock data} {
            if {![dict exists $lines $line]} {
                fail "no $line bank at $name"
            }
            set delays [dict get $lines $line]
            if {[llength $delays] < 2} {
                fail "the $line bank at $name has [llength $delays] codes, at least 2 are needed"
            }
            foreach delay $delays {
                number $delay "a $line delay at $name"
            }
            set first [expr {[lindex $delays 1] - [lindex $delays 0]}]
            set last [expr {[lindex $delays end] - [lindex $delays end-1]}]
            if {$least eq "" || $first < [dict get $least step_ps]} {
                set least [dict create step_ps $first corner $name line $line code 1]
            }
            if {$greatest eq "" || $last > [dict get $greatest step_ps]} {
                set greatest [dict create step_ps $last corner $name line $line code [expr {[llength $delays] - 1}]]
            }
        }
    }
    if {$least eq ""} {
        fail "no bank sweep to judge"
    }
    return [dict create least $least greatest $greatest]
}

# The extremes of step_extremes against the step window, as sentences.
proc cusvern::select::step_problems {extremes step_min_ps step_max_ps} {
    set problems {}
    dict with extremes {}
    if {[dict get $least step_ps] < $step_min_ps - 1e-12} {
        lappend problems [format "the %s bank steps %.3f ps at code %d at %s, below step_min_ps (%s ps)" \
            [dict get $least line] [dict get $least step_ps] [dict get $least code] [dict get $least corner] $step_min_ps]
    }
    if {[dict get $greatest step_ps] > $step_max_ps + 1e-12} {
        lappend problems [format "the %s bank steps %.3f ps at code %d at %s, above step_max_ps (%s ps)" \
            [dict get $greatest line] [dict get $greatest step_ps] [dict get $greatest code] [dict get $greatest corner] $step_max_ps]
    }
    return $problems
}

# Coverage of one run's samples. Each sample holds its code-0 width, the codes
# that were simulated (0 among them) and the rising and falling delays of both
# elements at those codes, with both banks at the same code. The criterion
# asks for the correction, scaled or not, to lie within the reach of the bank
# at bank - spare units. With every code simulated, every step of both banks
# must also lie in the step window.
proc cusvern::select::coverage {groups options} {
    dict with options {}
    set table {}
    dict for {name samples} $groups {
        set corrections [lmap sample $samples {expr {$lsb_ps - [number [dict get $sample width_ps] "width_ps of $name sample [dict get $sample sample]"]}}]
        if {$scaled} {
            set values [dict get [scale $corrections "corrections at $name"] scaled]
        } else {
            set values $corrections
        }
        foreach sample $samples correction $corrections value $values {
            lappend table [sample_coverage $name $sample $correction $value $options]
        }
    }
    return $table
}

proc cusvern::select::sample_coverage {name sample correction value options} {
    variable tolerance
    dict with options {}
    set label "$name sample [dict get $sample sample]"
    set codes [dict get $sample codes]
    if {[lindex $codes 0] != 0} {
        fail "$label: the first code simulated is [lindex $codes 0], not 0"
    }
    set top [expr {$bank - $spare}]
    if {$top ni $codes} {
        fail "$label: code $top, which the criterion needs, was not simulated"
    }
    set reach [dict create]
    foreach line {clock data} {
        set delays [dict get $sample ${line}_rise_ps]
        if {[llength $delays] != [llength $codes]} {
            fail "$label: [llength $delays] $line delays for [llength $codes] codes"
        }
        set base [number [lindex $delays 0] "the $line delay of $label at code 0"]
        foreach code $codes delay $delays {
            dict set reach $line $code [expr {[number $delay "the $line delay of $label at code $code"] - $base}]
        }
    }

    set line [expr {$value >= 0 ? "clock" : "data"}]
    set need [expr {abs($value)}]
    set margin_ps [expr {[dict get $reach $line $top] - $need}]
    set last [lindex $codes end]
    set full [expr {$codes eq [lsort -integer -unique $codes] && [llength $codes] == $last + 1}]

    # units to spare: exact where every code was simulated, else from the mean step
    if {$full} {
        set needed ""
        foreach code $codes {
            if {[dict get $reach $line $code] >= $need - $tolerance} {
                set needed $code
                break
            }
        }
        if {$needed eq ""} {
            set step [expr {[dict get $reach $line $last] - [dict get $reach $line [expr {$last - 1}]]}]
            set needed [expr {$step > 0 ? $last + int(ceil(($need - [dict get $reach $line $last]) / $step)) : 1000000}]
        }
    } else {
        set mean [expr {[dict get $reach $line $last] / double($last)}]
        set needed [expr {$mean > 0 ? int(ceil($need / $mean - $tolerance)) : 1000000}]
    }
    set covered [expr {$margin_ps >= -$tolerance}]

    set row [dict create corner $name sample [dict get $sample sample] seed [dict get $sample seed] \
        width_ps [dict get $sample width_ps] correction_ps $correction scaled_ps $value \
        reach_clock_ps [dict get $reach clock $last] reach_data_ps [dict get $reach data $last] \
        spare_clock_ps [dict get $reach clock $top] spare_data_ps [dict get $reach data $top] \
        margin_ps $margin_ps margin_units [expr {$bank - $needed}]]

    # steps and pulse widening, where every code was simulated
    if {$full} {
        set steps {}
        foreach line {clock data} {
            for {set code 1} {$code <= $last} {incr code} {
                lappend steps [expr {[dict get $reach $line $code] - [dict get $reach $line [expr {$code - 1}]]}]
            }
        }
        set least [tcl::mathfunc::min {*}$steps]
        set greatest [tcl::mathfunc::max {*}$steps]
        dict set row step_min_ps $least
        dict set row step_max_ps $greatest
        dict set row monotonic [expr {$least > 0}]
        if {$least < $step_min_ps - 1e-12 || $greatest > $step_max_ps + 1e-12} {
            set covered 0
        }
        if {[dict exists $sample data_fall_ps]} {
            set clock_rise [dict get $sample clock_rise_ps]
            set data_fall [dict get $sample data_fall_ps]
            set widen {}
            foreach code $codes {
                lappend widen [expr {[lindex $data_fall 0] - [lindex $clock_rise $code]}]
                lappend widen [expr {[lindex $data_fall $code] - [lindex $clock_rise 0]}]
            }
            dict set row widen_min_ps [tcl::mathfunc::min {*}$widen]
        }
    }
    dict set row covered $covered
    return $row
}

# The least bank count under which every row of a coverage table with every
# code simulated stays covered, and the row that sets it.
proc cusvern::select::least_count {table bank spare} {
    set worst [cusvern::fit::least $table margin_units]
    return [dict create count [expr {$bank - [dict get $worst margin_units] + $spare}] worst $worst]
}

# Least-squares surface value = a + b*bank + c*skew + d*bank*skew through
# points of {bank skew value}. Returns the four coefficients.
proc cusvern::select::surface {points} {
    if {[llength $points] < 4} {
        fail "[llength $points] points, a surface in bank and skew needs at least 4"
    }
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach point $points {
        lassign $point bank skew value
        number $value "a nominal figure at $bank units and skew $skew"
        set terms [list 1.0 $bank $skew [expr {$bank * $skew}]]
        for {set row 0} {$row < 4} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $terms $row] * $value}]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $terms $row] * [lindex $terms $column]}]
            }
        }
    }
    return [solve $matrix $vector]
}

proc cusvern::select::solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12} {
            fail "the nominal points do not span bank and skew, so no surface can be fitted"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $vector $row] / [lindex $matrix $row $row]}]
    }
    return $result
}

proc cusvern::select::on_surface {coefficients bank skew} {
    lassign $coefficients a b c d
    return [expr {$a + $b * $bank + $c * $skew + $d * $bank * $skew}]
}

# Nominal figures of one corner at one bank count and skew: the crossing
# skew of the two elements at code 0, their mean delay and the mean step of
# each bank over all its units.
proc cusvern::select::nominal_figures {result bank} {
    set clock [dict get $result clock_rise_ps]
    set data [dict get $result data_rise_ps]
    return [dict create skew_ps [expr {$clock - $data}] delay_ps [expr {($clock + $data) / 2.0}] \
        step_clock_ps [expr {([dict get $result clock_rise_ps_all] - $clock) / double($bank)}] \
        step_data_ps [expr {([dict get $result data_rise_ps_all] - $data) / double($bank)}]]
}

# A model of every corner over bank count and skew, from nominal runs at
# points {bank skew result-by-corner}.
proc cusvern::select::model {runs corners} {
    set model [dict create]
    foreach name $corners {
        foreach key {skew_ps delay_ps step_clock_ps step_data_ps} {
            set points {}
            foreach {bank skew results} $runs {
                lappend points [list $bank $skew [dict get [nominal_figures [dict get $results $name] $bank] $key]]
            }
            dict set model $name $key [surface $points]
        }
    }
    return $model
}

# The characterisation moved to another bank count and skew. The nominal
# crossing skew of the corner moves as the model says, and the rest of each
# sample's code width, its element mismatch and the difference of its two
# latch offsets, scales with the element delay: element mismatch is a
# fraction of the delay, and a latch's time offset grows with the edges it
# compares. Keeping the latch part fixed instead made the count of the small
# spec 7 units short of its direct run (runs/sizing.md). Every fitted step
# scales with the corner's mean step.
proc cusvern::select::moved {groups fits tag model bank skew} {
    set result [dict create]
    dict for {name rows} $groups {
        set figures [dict get $fits $name]
        set char_skew [dict get $figures skew_ps]
        set char_delay [expr {([dict get $figures clock_rise_ps] + [dict get $figures data_rise_ps]) / 2.0}]
        set surfaces [dict get $model $name]
        set new_skew [on_surface [dict get $surfaces skew_ps] $bank $skew]
        set ratio [expr {[on_surface [dict get $surfaces delay_ps] $bank $skew] / $char_delay}]
        set moved {}
        foreach row $rows {
            set width [expr {$new_skew + $ratio * ([number [dict get $row width_ps] "width_ps of $name sample [dict get $row sample]"] - $char_skew)}]
            dict set row width_ps $width
            foreach line {clock data} {
                set step [expr {[on_surface [dict get $surfaces step_${line}_ps] $bank $skew] \
                    / [dict get $figures step_${line}_${tag}_ps]}]
                dict set row step_${line}_${tag}_ps [expr {[dict get $row step_${line}_${tag}_ps] * $step}]
            }
            lappend moved $row
        }
        dict set result $name $moved
    }
    return $result
}

# The least bank count that the moved characterisation says covers every
# scaled sample, over drawn skews within the given span. Equal counts go to
# the smaller skew, then to the clock node.
proc cusvern::select::settle {groups fits tag model lsb_ps step_min_ps step_max_ps banks skews} {
    set best ""
    set closest ""
    foreach skew [lsort -command {apply {{a b} {
        set order [expr {abs($a) - abs($b)}]
        expr {$order != 0 ? $order : $b - $a}
    }}} $skews] {
        foreach bank $banks {
            set result [count [moved $groups $fits $tag $model $bank $skew] $tag 0 $lsb_ps $step_min_ps $step_max_ps]
            if {[dict get $result count] < 0} {
                continue
            }
            set short [expr {[dict get $result count] - $bank}]
            if {$closest eq "" || $short < [dict get $closest short]} {
                set closest [dict replace $result short $short bank $bank skew $skew]
            }
            if {[dict get $result count] <= $bank} {
                if {$best eq "" || $bank < [dict get $best count]} {
                    set best [dict replace $result count $bank needed [dict get $result count] skew $skew]
                }
                break
            }
        }
    }
    if {$best eq ""} {
        set text "no bank count up to [tcl::mathfunc::max {*}$banks] covers every sample at any drawn skew from [tcl::mathfunc::min {*}$skews] to [tcl::mathfunc::max {*}$skews]"
        if {$closest ne ""} {
            dict with closest {
                append text "; closest: $bank units at a drawn skew of $skew units ask for $count, set by $corner sample $sample"
            }
        }
        stop $text
    }
    return $best
}

# The energy bound of one conversion at every corner from the line runs:
# the larger of every stage at +N and every stage at -N. In each state a
# conversion draws the stages times the energy of one stage and its latch
# over a whole cycle, and once the energy of the two extra clock elements
# after the last stage, which stand at code 0 in both states. Returns a row
# a corner with the three parts of both states in fJ, each state's
# conversion and the bound in pJ, and the larger state.
proc cusvern::select::energy_bound {results stages} {
    set rows {}
    dict for {name result} $results {
        set row [dict create corner $name]
        foreach sign {p m} {
            foreach part {stage latch capture} {
                set key energy_${part}_fj_$sign
                set $part [number [dict get $result $key] "$key at $name"]
                dict set row ${part}_${sign}_fj [set $part]
            }
            dict set row conversion_${sign}_pj [expr {($stages * ($stage + $latch) + $capture) / 1000.0}]
        }
        set plus [dict get $row conversion_p_pj]
        set minus [dict get $row conversion_m_pj]
        dict set row state [expr {$minus > $plus ? "-N" : "+N"}]
        dict set row bound_pj [expr {max($plus, $minus)}]
        lappend rows $row
    }
    return $rows
}

# The bounds above budget_pj, as sentences.
proc cusvern::select::bound_problems {rows budget_pj} {
    set problems {}
    foreach row $rows {
        if {[dict get $row bound_pj] > $budget_pj + 1e-12} {
            lappend problems [format "%s: every stage at %s draws %.3f pJ a conversion, above %s pJ" \
                [dict get $row corner] [dict get $row state] [dict get $row bound_pj] $budget_pj]
        }
    }
    return $problems
}

# The recovery of every corner and state of the line runs: the low time of
# each line at the input of the last stage but one as the converted-edge and
# trailing-edge delays give it, whether the deck had to hold it longer, the
# low time of both output nodes before the second conversion and the change
# of the code width between a conversion after a pause and one after the
# shortest low time. floor_ps is the least low time that the deck leaves at
# the output of the stage under test.
proc cusvern::select::recovery {results floor_ps} {
    set rows {}
    dict for {name result} $results {
        foreach sign {p m} {
            set row [dict create corner $name state [expr {$sign eq "p" ? "+N" : "-N"}]]
            set held 0
            foreach line {clock data} {
                set low [number [dict get $result low_${line}_ps_$sign] "low_${line}_ps_$sign at $name"]
                set shrink [number [dict get $result shrink_${line}_ps_$sign] "shrink_${line}_ps_$sign at $name"]
                dict set row low_${line}_ps $low
                dict set row shrink_${line}_ps $shrink
                dict set row out_low_${line}_ps [number [dict get $result out_low_${line}_ps_$sign] "out_low_${line}_ps_$sign at $name"]
                if {$low < 2 * $shrink + $floor_ps} {
                    set held 1
                }
            }
            set paused [number [dict get $result width_paused_ps_$sign] "width_paused_ps_$sign at $name"]
            set recovered [number [dict get $result width_recovered_ps_$sign] "width_recovered_ps_$sign at $name"]
            dict set row held $held
            dict set row width_paused_ps $paused
            dict set row width_recovered_ps $recovered
            dict set row change_ps [expr {$recovered - $paused}]
            lappend rows $row
        }
    }
    return $rows
}

# The rows of recovery that break the rule, as sentences: a line whose low
# time the deck had to hold, an output node low for less than reset_ps
# before the next conversion, or a code width that moves by more than
# limit_ps.
proc cusvern::select::recovery_problems {rows limit_ps reset_ps} {
    set problems {}
    foreach row $rows {
        set where "[dict get $row corner] at [dict get $row state]"
        if {[dict get $row held]} {
            lappend problems [format "%s: the lines do not restore in time, the low time left at the last stage but one is %.0f ps on the clock line and %.0f ps on the data line, elements shortening it by %.0f and %.0f ps" \
                $where [dict get $row low_clock_ps] [dict get $row low_data_ps] [dict get $row shrink_clock_ps] [dict get $row shrink_data_ps]]
            continue
        }
        foreach line {clock data} {
            if {[dict get $row out_low_${line}_ps] < $reset_ps - 1e-9} {
                lappend problems [format "%s: the %s node of the last stage is low for %.0f ps before the next conversion, less than %s ps" \
                    $where $line [dict get $row out_low_${line}_ps] $reset_ps]
            }
        }
        if {abs([dict get $row change_ps]) > $limit_ps + 1e-12} {
            lappend problems [format "%s: the code width moves by %+.3f ps after the shortest low time, more than %s ps" \
                $where [dict get $row change_ps] $limit_ps]
        }
    }
    return $problems
}

# The data codes whose widening the rule holds: 0 up to the largest code
# that a scaled sample of the coverage table needs on the data bank, and at
# least code 1, whose step the rule at code 0 uses.
proc cusvern::select::widening_codes {table bank} {
    set top 1
    foreach row $table {
        if {[number [dict get $row scaled_ps] "scaled_ps"] < 0} {
            set top [expr {max($top, $bank - [dict get $row margin_units])}]
        }
    }
    return [cusvern::flow::span 0 [expr {min($top, $bank)}]]
}

# The widening rule of every sample at every code simulated. Each record
# holds its corner, sample, seed, code-0 width and, by code from 0, the data
# element's converted-edge delay from the direct run, where the pulse got
# to (0 died in the driver, 1 in the stage under test, 2 reached its output)
# and the pulse width at the input and output of the stage under test. The
# code width at data code c is the code-0 width less the reach of the data
# bank at c, and the step is that of code c, or of code 1 at code 0. The
# rule asks for a widening of at least the code width plus the step, and a
# pulse that died has no widening.
proc cusvern::select::widening {records} {
    set rows {}
    foreach record $records {
        set label "[dict get $record corner] sample [dict get $record sample]"
        set codes [dict get $record codes]
        if {[lrange $codes 0 1] ne {0 1}} {
            fail "$label: the widening needs codes 0 and 1, not [join $codes {, }]"
        }
        set width [number [dict get $record width_ps] "width_ps of $label"]
        foreach key {rise_ps reached pulse_in_ps pulse_out_ps} {
            if {[llength [dict get $record $key]] != [llength $codes]} {
                fail "$label: [llength [dict get $record $key]] of $key for [llength $codes] codes"
            }
        }
        set rises [lmap rise [dict get $record rise_ps] code $codes {number $rise "the data delay of $label at code $code"}]
        set base [lindex $rises 0]
        set previous $base
        foreach code $codes rise $rises reached [dict get $record reached] in [dict get $record pulse_in_ps] out [dict get $record pulse_out_ps] {
            set step [expr {$code == 0 ? [lindex $rises 1] - $base : $rise - $previous}]
            set previous $rise
            set need [expr {$width - ($rise - $base) + $step}]
            set row [dict create corner [dict get $record corner] sample [dict get $record sample] \
                seed [dict get $record seed] code $code reached $reached need_ps $need]
            if {$reached ni {0 0.0 1 1.0 2 2.0}} {
                fail "$label at data code $code: where the pulse got to is '$reached', not 0, 1 or 2"
            }
            if {$reached == 2} {
                foreach {pulse side} [list $in input $out output] {
                    if {[number $pulse "the $side pulse of $label at code $code"] <= 0} {
                        fail "$label at data code $code: the pulse reached the output, but its $side width is $pulse ps"
                    }
                }
                set widening [expr {$out - $in}]
                dict set row widening_ps $widening
                dict set row margin_ps [expr {$widening - $need}]
            } else {
                dict set row widening_ps ""
                dict set row margin_ps ""
            }
            lappend rows $row
        }
    }
    return $rows
}

# The rows of widening below their need, and the pulses that died, as
# sentences.
proc cusvern::select::widening_problems {rows pulse_ps} {
    set problems {}
    foreach row $rows {
        set where [format "%s sample %d (seed %d) at data code %d" [dict get $row corner] [dict get $row sample] \
            [dict get $row seed] [dict get $row code]]
        if {[dict get $row reached] != 2} {
            lappend problems "$where: a STOP pulse of $pulse_ps ps dies in [expr {[dict get $row reached] == 0 ? "the driver, before the stage" : "the data element"}]"
        } elseif {[dict get $row margin_ps] < -1e-12} {
            lappend problems [format "%s: the data element widens the pulse by %.2f ps, less than the code width plus one step, %.2f ps" \
                $where [dict get $row widening_ps] [dict get $row need_ps]]
        }
    }
    return $problems
}

# The row of least widening margin among pulses that reached the output, or
# empty when none did.
proc cusvern::select::least_widening {rows} {
    set reached [lmap row $rows {expr {[dict get $row reached] == 2 ? $row : [continue]}}]
    if {[llength $reached] == 0} {
        return ""
    }
    return [cusvern::fit::least $reached margin_ps]
}

# The size with the least energy among those that passed every rule, from
# rows {name passed energy_pj ...}; the first of equal energies wins. Empty
# when none passed.
proc cusvern::select::least_energy {rows} {
    set passed [lmap row $rows {expr {[dict get $row passed] ? $row : [continue]}}]
    if {[llength $passed] == 0} {
        return ""
    }
    return [cusvern::fit::least $passed energy_pj]
}
