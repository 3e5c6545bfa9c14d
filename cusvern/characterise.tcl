namespace eval cusvern::characterise {
    # candidate units, width and length in um, beside the drawn unit
    variable widths {0.30 0.40}
    variable lengths {0.13 0.16 0.20 0.26 0.32 0.40}

    # a delay fit whose worst point lies further from its line is flagged
    variable residual_max_ps 0.1
}

proc cusvern::characterise::fail {message} {
    return -code error -errorcode {CUSVERN CHARACTERISE} $message
}

# A candidate at half its width, as the unit_half_width fault draws it.
proc cusvern::characterise::half {candidate} {
    lassign $candidate width length
    return [list [format %.3f [expr {$width / 2.0}]] $length]
}

# The candidates and their half-width copies, each once.
proc cusvern::characterise::probes {candidates} {
    set list $candidates
    set tags [lmap candidate $candidates {cusvern::bench::tag $candidate}]
    foreach candidate $candidates {
        set copy [half $candidate]
        if {[cusvern::bench::tag $copy] ni $tags} {
            lappend list $copy
            lappend tags [cusvern::bench::tag $copy]
        }
    }
    return $list
}

proc cusvern::characterise::candidates {unit_w unit_l} {
    variable widths
    variable lengths
    set list {}
    foreach width $widths {
        foreach length $lengths {
            lappend list [list $width $length]
        }
    }
    set drawn [list $unit_w $unit_l]
    if {[cusvern::bench::tag $drawn] ni [lmap candidate $list {cusvern::bench::tag $candidate}]} {
        lappend list $drawn
    }
    foreach candidate $list {
        lassign $candidate width length
        if {$width < $cusvern::sizing::unit_width_min - 1e-9} {
            fail "candidate $width x $length um is narrower than $cusvern::sizing::unit_width_min um"
        }
        if {![cusvern::sizing::on_grid $width] || ![cusvern::sizing::on_grid $length]} {
            fail "candidate $width x $length um is off the kit's grid"
        }
    }
    return $list
}

# Fits of one corner from the printed figures of its fit and direct runs.
# The load of a point is its count of enabled units times the charge of the
# drawn unit over half the supply, in fF.
proc cusvern::characterise::corner_figures {corner fit direct candidates drawn} {
    set counts {}
    foreach name [lsort -dictionary [dict keys $fit units_*]] {
        lappend counts [dict get $fit $name]
    }
    set figures [dict create corner [dict get $corner name]]
    foreach line {clock data} {
        set unit_ff [dict get $fit ceq_${line}_[cusvern::bench::tag $drawn]_ff]
        dict set figures ${line}_unit_ff $unit_ff
        set loads {}
        set delays {}
        for {set index 0} {$index < [llength $counts]} {incr index} {
            lappend loads [expr {[lindex $counts $index] * $unit_ff}]
            lappend delays [dict get $fit ${line}_rise_ps_$index]
        }
        set result [cusvern::fit::line $loads $delays]
        dict for {key value} $result {
            dict set figures ${line}_$key $value
        }
        dict set figures ${line}_rise_ps [dict get $fit ${line}_rise_ps_0]
        dict set figures ${line}_fall_ps [dict get $fit ${line}_fall_ps_0]
        foreach candidate $candidates {
            set tag [cusvern::bench::tag $candidate]
            dict set figures step_${line}_${tag}_ps \
                [expr {[dict get $result slope] * [dict get $fit ceq_${line}_${tag}_ff]}]
        }
    }
    dict set figures widen_ps [expr {[dict get $figures data_fall_ps] - [dict get $figures clock_rise_ps]}]
    dict set figures skew_ps [expr {[dict get $figures clock_rise_ps] - [dict get $figures data_rise_ps]}]
    dict set figures direct_clock_ps [expr {[dict get $direct clock_rise_ps_tc0] - [dict get $direct clock_rise_ps_code0]}]
    dict set figures direct_data_ps [expr {[dict get $direct data_rise_ps_td0] - [dict get $direct data_rise_ps_code0]}]
    return $figures
}

# The figures of the added units of one corner, simulated directly: the delay
# of a disabled unit against none (unit_off), the step of an enabled one on
# the converted edge (unit_step) and on the trailing edge (unit_fall).
proc cusvern::characterise::unit_figures {base added} {
    set figures [dict create]
    dict for {tag result} $added {
        foreach line {clock data} suffix {_b _c} {
            foreach {name edge from to} [list off rise _base _a step rise _a $suffix fall fall _a $suffix] {
                set first [expr {$from eq "_base" ? [dict get $base ${line}_${edge}_ps_base] : [dict get $result ${line}_${edge}_ps$from]}]
                dict set figures unit_${name}_${line}_${tag}_ps [expr {[dict get $result ${line}_${edge}_ps$to] - $first}]
            }
        }
    }
    return $figures
}

# One sample's row, with its steps through the corner's fit.
proc cusvern::characterise::sample_figures {corner sample seed result fits candidates lsb_ps} {
    set row [dict create corner [dict get $corner name] sample $sample seed $seed]
    foreach name {clock_rise_ps data_rise_ps clock_fall_ps data_fall_ps} {
        dict set row $name [dict get $result $name]
    }
    dict set row widen_ps [expr {[dict get $result data_fall_ps] - [dict get $result clock_rise_ps]}]
    dict set row skew_ps [expr {[dict get $result clock_rise_ps] - [dict get $result data_rise_ps]}]
    dict set row threshold_prev_ps [dict get $result threshold_q_prev_ps]
    dict set row threshold_ps [dict get $result threshold_q_ps]
    set width [expr {[dict get $result threshold_q_ps] - [dict get $result threshold_q_prev_ps]}]
    dict set row width_ps $width
    dict set row error_ps [expr {$width - $lsb_ps}]
    foreach line {clock data} {
        foreach candidate $candidates {
            set tag [cusvern::bench::tag $candidate]
            dict set row step_${line}_${tag}_ps \
                [expr {[dict get $fits ${line}_slope] * [dict get $result ceq_${line}_${tag}_ff]}]
        }
    }
    return $row
}

proc cusvern::characterise::write_csv {path rows} {
    set file [open $path w]
    set columns [dict keys [lindex $rows 0]]
    puts $file [join $columns ,]
    foreach row $rows {
        set cells {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string is double -strict $value] && ![string is entier -strict $value]} {
                set value [format %.4f $value]
            } elseif {[regexp {[,"\n]} $value]} {
                # a sentence is quoted, its quotes doubled
                set value "\"[string map {\" \"\"} $value]\""
            }
            lappend cells $value
        }
        puts $file [join $cells ,]
    }
    close $file
}

proc cusvern::characterise::collect {jobs expected} {
    set results {}
    set failures {}
    foreach job $jobs {
        set folder [lindex $job 0]
        if {[catch {cusvern::runner::result $folder $expected} result]} {
            lappend failures $result
        } else {
            lappend results $result
        }
    }
    if {[llength $failures] > 0} {
        fail "[llength $failures] of [llength $jobs] runs failed:\n  [join [lrange $failures 0 9] "\n  "]"
    }
    return $results
}

# The fit and direct runs of the given corners, with the half-width copy of
# every candidate beside it. Returns a dict from corner name to its figures
# and the count of transients.
proc cusvern::characterise::corners {corners netlists kit candidates drawn folder workers} {
    set probes [probes $candidates]
    set jobs {}
    set bases {}
    set added {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend jobs [cusvern::runner::job [file join $folder $name fit] \
            [cusvern::bench::fit_deck $corner $netlists $kit $candidates] $kit]
        lappend jobs [cusvern::runner::job [file join $folder $name direct] \
            [cusvern::bench::direct_deck $corner $netlists $kit] $kit]
        lappend bases [cusvern::runner::job [file join $folder $name unit_none] \
            [cusvern::bench::unit_deck $corner $netlists $kit ""] $kit]
        foreach probe $probes {
            lappend added [cusvern::runner::job [file join $folder $name unit_[cusvern::bench::tag $probe]] \
                [cusvern::bench::unit_deck $corner $netlists $kit $probe] $kit]
        }
    }
    set manifest [file join $folder corners.manifest]
    cusvern::runner::write_manifest $manifest [concat $jobs $bases $added]
    cusvern::runner::pool $manifest $workers "corner runs"

    set fits [collect [lmap {fit direct} $jobs {set fit}] [cusvern::bench::fit_expected $candidates]]
    set directs [collect [lmap {fit direct} $jobs {set direct}] [cusvern::bench::direct_expected]]
    set base_results [collect $bases [cusvern::bench::unit_expected ""]]
    set added_results [collect $added [cusvern::bench::unit_expected added]]
    set table [dict create]
    set points {}
    set transients 0
    foreach corner $corners fit $fits direct $directs base $base_results {
        set figures [corner_figures $corner $fit $direct $candidates $drawn]
        set results [dict create]
        foreach probe $probes {
            set added_results [lassign $added_results result]
            dict set results [cusvern::bench::tag $probe] $result
            incr transients [expr {round([dict get $result transients])}]
        }
        set figures [dict merge $figures [unit_figures $base $results]]
        dict set table [dict get $corner name] $figures
        lappend points {*}[fit_points $figures $fit]
        incr transients [expr {round([dict get $fit transients] + [dict get $direct transients] + [dict get $base transients])}]
    }
    return [list $table $transients $points]
}

# The points of a corner's delay fits with the fitted line at each, for the plot.
proc cusvern::characterise::fit_points {figures fit} {
    set rows {}
    foreach line {clock data} {
        set unit_ff [dict get $figures ${line}_unit_ff]
        foreach name [lsort -dictionary [dict keys $fit units_*]] {
            set index [string range $name 6 end]
            set units [dict get $fit $name]
            set load [expr {$units * $unit_ff}]
            lappend rows [dict create corner [dict get $figures corner] line $line units [expr {round($units)}] \
                load_ff $load delay_ps [dict get $fit ${line}_rise_ps_$index] \
                fit_ps [expr {[dict get $figures ${line}_intercept] + [dict get $figures ${line}_slope] * $load}]]
        }
    }
    return $rows
}

proc cusvern::characterise::samples {spec corners fits netlists candidates folder workers} {
    set kit [dict get $spec kit]
    set jobs {}
    set points {}
    foreach corner $corners {
        set name [dict get $corner name]
        for {set sample 0} {$sample < [dict get $spec samples]} {incr sample} {
            set seed [expr {[dict get $spec seed] + $sample}]
            set deck [cusvern::bench::sample_deck $corner $netlists $kit $candidates $seed [dict get $fits $name]]
            lappend jobs [cusvern::runner::job [file join $folder $name sample_$sample] $deck $kit]
            lappend points [list $corner $sample $seed]
        }
    }
    set manifest [file join $folder samples.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest $workers "sample runs"

    set results [collect $jobs [cusvern::bench::sample_expected $candidates]]
    set rows {}
    set transients 0
    foreach point $points result $results {
        lassign $point corner sample seed
        lappend rows [sample_figures $corner $sample $seed $result \
            [dict get $fits [dict get $corner name]] $candidates [dict get $spec lsb_ps]]
        incr transients [expr {round([dict get $result transients])}]
    }
    return [list $rows $transients]
}

proc cusvern::characterise::fit_table {fits} {
    set format "%-9s %9s %9s %8s %9s %9s %8s %8s %8s"
    lappend lines [format $format corner "clock" "clock" "clock" "data" "data" "data" "skew" "widen"]
    lappend lines [format $format "" "ps/fF" "ps" "resid" "ps/fF" "ps" "resid" "ps" "ps"]
    dict for {name figures} $fits {
        dict with figures {
            lappend lines [format "%-9s %9.3f %9.2f %8.3f %9.3f %9.2f %8.3f %8.2f %8.2f" $name \
                $clock_slope $clock_intercept $clock_residual $data_slope $data_intercept $data_residual \
                $skew_ps $widen_ps]
        }
    }
    return [join $lines \n]
}

# Candidate steps through the fit at the corners given, clock bank and data bank.
proc cusvern::characterise::step_table {fits names candidates} {
    set header [format "%-12s" candidate]
    foreach name $names {
        append header [format " %17s" "$name clk/data"]
    }
    lappend lines $header
    foreach candidate $candidates {
        set tag [cusvern::bench::tag $candidate]
        set line [format "%-12s" [join $candidate x]]
        foreach name $names {
            set figures [dict get $fits $name]
            append line [format " %8.3f/%-8.3f" [dict get $figures step_clock_${tag}_ps] [dict get $figures step_data_${tag}_ps]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc cusvern::characterise::flagged {fits} {
    variable residual_max_ps
    set problems {}
    dict for {name figures} $fits {
        foreach line {clock data} {
            if {!([dict get $figures ${line}_residual] <= $residual_max_ps)} {
                set residual [dict get $figures ${line}_residual]
                if {[string is double -strict $residual] && $residual == $residual} {
                    set residual [format %.4f $residual]
                }
                lappend problems "$name: the $line delay fit leaves $residual ps at a point, above $residual_max_ps ps"
            }
        }
    }
    return $problems
}

proc cusvern::characterise::mean_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {$count < 2} {
        return [list $mean 0.0]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Per corner: the code width at the latch decisions over the samples, the
# least pulse widening and the mean step of the drawn unit.
proc cusvern::characterise::summary {rows corners drawn} {
    set tag [cusvern::bench::tag $drawn]
    set table {}
    foreach corner $corners {
        set name [dict get $corner name]
        set mine {}
        foreach row $rows {
            if {[dict get $row corner] eq $name} {
                lappend mine $row
            }
        }
        if {[llength $mine] == 0} {
            fail "no sample rows at $name"
        }
        lassign [mean_sigma [lmap sample $mine {dict get $sample width_ps}]] mean sigma
        set row [dict create corner $name samples [llength $mine] width_mean_ps $mean width_sigma_ps $sigma]
        dict set row width_min_ps [dict get [cusvern::fit::least $mine width_ps] width_ps]
        dict set row width_max_ps [dict get [cusvern::fit::greatest $mine width_ps] width_ps]
        set narrowing [cusvern::fit::least $mine widen_ps]
        dict set row widen_min_ps [dict get $narrowing widen_ps]
        dict set row widen_min_sample [dict get $narrowing sample]
        foreach line {clock data} {
            dict set row step_${line}_drawn_ps [lindex [mean_sigma [lmap sample $mine {dict get $sample step_${line}_${tag}_ps}]] 0]
        }
        lappend table $row
    }
    return $table
}

proc cusvern::characterise::summary_table {summary} {
    set format "%-9s %7s %9s %9s %9s %9s %9s %9s %9s"
    lappend lines [format $format corner samples "width" "width" "width" "width" "widen" "step clk" "step dat"]
    lappend lines [format $format "" "" "mean ps" "sigma ps" "min ps" "max ps" "min ps" "mean ps" "mean ps"]
    foreach row $summary {
        dict with row {
            lappend lines [format "%-9s %7d %9.2f %9.2f %9.2f %9.2f %9.2f %9.3f %9.3f" $corner $samples \
                $width_mean_ps $width_sigma_ps $width_min_ps $width_max_ps $widen_min_ps \
                $step_clock_drawn_ps $step_data_drawn_ps]
        }
    }
    return [join $lines \n]
}
