namespace eval cusvern::flow {
    # direct runs of a sizing before the count must have settled
    variable rounds 5

    # pool size, 0 for one worker a core
    variable workers 0
}

proc cusvern::flow::fail {message} {
    return -code error -errorcode {CUSVERN SIZE} $message
}

# Netlists of the stage and latch cells at the sizes of a sizing file, built
# by the project's Makefile into a folder of their own.
proc cusvern::flow::netlists {root sizing folder} {
    set sizing [file normalize $sizing]
    set folder [file normalize $folder]
    file mkdir $folder
    set command [list make -C $root --no-print-directory netlist SIZING=$sizing NETLIST_DIR=$folder]
    if {[catch {exec {*}$command 2>@1} output]} {
        set tail [join [lrange [split $output \n] end-9 end] "\n  "]
        fail "the netlists of $sizing could not be built:\n  $tail"
    }
    set paths [list [file join $folder tdc_stage.spice] [file join $folder tdc_latch.spice]]
    foreach path $paths {
        if {![file isfile $path] || [file size $path] == 0} {
            fail "make wrote no netlist at $path"
        }
    }
    return $paths
}

# A copy of a netlist in folder whose kit devices draw no mismatch, so the
# samples of a stage bench vary only the other cell. Returns its path.
proc cusvern::flow::without_mismatch {netlist folder} {
    if {![file isfile $netlist]} {
        fail "no netlist at $netlist"
    }
    set file [open $netlist]
    set text [read $file]
    close $file
    set devices 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S+(\s+\S+){4}\s+sg13_(lv|hv)_(n|p)mos\M} $line]} {
            if {[regexp -nocase {\mmm_ok\s*=} $line]} {
                fail "$netlist: a device sets mm_ok already: $line"
            }
            append line " mm_ok=0"
            incr devices
        }
        lappend lines $line
    }
    if {$devices == 0} {
        fail "$netlist holds no kit device"
    }
    # a device written over continuation lines would keep its mismatch
    if {[regexp -all -nocase {\msg13_(lv|hv)_(n|p)mos\M} $text] != $devices} {
        fail "$netlist holds a kit device whose instance line is not of the form X NAME D G S B MODEL"
    }
    file mkdir $folder
    set path [file join $folder [file tail $netlist]]
    set file [open $path w]
    puts -nonewline $file [join $lines \n]
    close $file
    return $path
}

# Per corner without mismatch, on the sized cells: the element delays at code
# 0 and with every unit of both banks enabled, which set the lengths of the
# sample decks' transients.
proc cusvern::flow::energy {corners netlists kit folder} {
    per_corner $corners $netlists $kit $folder energy "energy runs" cusvern::bench::energy_deck \
        [cusvern::bench::energy_expected]
}

# One nominal run a corner in folder/CORNER/name, from a deck proc that
# takes the corner, the netlists and the kit. Returns the results by corner
# and the count of transients.
proc cusvern::flow::per_corner {corners netlists kit folder name label deck expected} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [cusvern::runner::job [file join $folder [dict get $corner name] $name] \
            [{*}$deck $corner $netlists $kit] $kit]
    }
    set manifest [file join $folder $name.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest $cusvern::flow::workers $label
    set results [cusvern::characterise::collect $jobs $expected]
    set table [dict create]
    set transients 0
    foreach corner $corners result $results {
        dict set table [dict get $corner name] $result
        incr transients [expr {round([dict get $result transients])}]
    }
    return [list $table $transients]
}

# Sample runs on the sized cells, at the seeds given, with both banks swept
# over the codes given. Returns the samples in the form that the coverage
# reads and the count of transients.
proc cusvern::flow::samples {corners seeds nominal netlists kit codes folder label} {
    set jobs {}
    set points {}
    foreach corner $corners {
        set name [dict get $corner name]
        set sample 0
        foreach seed $seeds {
            set deck [cusvern::bench::sample_deck $corner $netlists $kit {} $seed [dict get $nominal $name] $codes]
            lappend jobs [cusvern::runner::job [file join $folder $name sample_$sample] $deck $kit]
            lappend points [list $name $sample $seed]
            incr sample
        }
    }
    set manifest [file join $folder samples.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest $cusvern::flow::workers $label

    set results [cusvern::characterise::collect $jobs [cusvern::bench::sample_expected {} $codes]]
    set samples {}
    set transients 0
    foreach point $points result $results {
        lassign $point name sample seed
        set record [dict create corner $name sample $sample seed $seed \
            width_ps [expr {[dict get $result threshold_q_ps] - [dict get $result threshold_q_prev_ps]}] \
            codes [concat 0 $codes]]
        foreach line {clock data} {
            foreach edge {rise fall} {
                set delays [list [dict get $result ${line}_${edge}_ps]]
                foreach code $codes {
                    lappend delays [dict get $result ${line}_${edge}_ps_c$code]
                }
                dict set record ${line}_${edge}_ps $delays
            }
        }
        lappend samples $record
        incr transients [expr {round([dict get $result transients])}]
    }
    return [list $samples $transients]
}

proc cusvern::flow::codes {from to} {
    set codes {}
    for {set code $from} {$code <= $to} {incr code} {
        if {$code > 0} {
            lappend codes $code
        }
    }
    return $codes
}

proc cusvern::flow::names {corners} {
    return [lmap corner $corners {dict get $corner name}]
}

# A sizing built into folder and simulated at every corner on the given
# seeds and codes, with its coverage table under the given criterion.
proc cusvern::flow::covered {root spec corners sizes folder header seeds codes scaled spare label} {
    set bank [dict get $sizes trim_n]
    set sizing [file join $folder sizing.tcl]
    cusvern::sizing::write $sizing [list $header] $sizes
    set netlists [netlists $root $sizing [file join $folder netlist]]
    set kit [dict get $spec kit]

    lassign [energy $corners $netlists $kit $folder] energy energy_transients
    lassign [samples $corners $seeds $energy $netlists $kit $codes $folder $label] records sample_transients

    set groups [cusvern::select::by_corner $records [names $corners]]
    set table [cusvern::select::coverage $groups [dict create lsb_ps [dict get $spec lsb_ps] scaled $scaled \
        bank $bank spare $spare step_min_ps [dict get $spec step_min_ps] step_max_ps [dict get $spec step_max_ps]]]
    return [dict create table $table energy $energy sizes $sizes netlists $netlists records $records \
        transients [expr {$energy_transients + $sample_transients}]]
}

# The direct run of a candidate sizing: every code of both banks on the
# sizing's own seeds, scaled, with one unit to spare.
proc cusvern::flow::direct {root spec corners sizes folder} {
    covered $root $spec $corners $sizes $folder "candidate sizing of [file tail $folder]" \
        [seeds [dict get $spec seed] [dict get $spec samples]] [codes 1 [dict get $sizes trim_n]] 1 1 "sample runs, every code"
}

proc cusvern::flow::uncovered {table} {
    set rows {}
    foreach row $table {
        if {![dict get $row covered]} {
            lappend rows $row
        }
    }
    return $rows
}

proc cusvern::flow::row_text {row} {
    set text [format "%s sample %d (seed %d): correction %.2f ps" [dict get $row corner] \
        [dict get $row sample] [dict get $row seed] [dict get $row correction_ps]]
    if {[dict get $row scaled_ps] != [dict get $row correction_ps]} {
        append text [format ", scaled %.2f ps" [dict get $row scaled_ps]]
    }
    set reach "reach with the spare unit"
    if {[dict get $row spare_clock_ps] == [dict get $row reach_clock_ps] && [dict get $row spare_data_ps] == [dict get $row reach_data_ps]} {
        set reach "whole reach"
    }
    append text [format ", %s %.2f ps clock, %.2f ps data, margin %d units" $reach \
        [dict get $row spare_clock_ps] [dict get $row spare_data_ps] [dict get $row margin_units]]
    return $text
}

# Per corner: samples, least margin in units and its sample, steps and the
# least pulse widening where every code was simulated, and the count uncovered.
proc cusvern::flow::margin_table {table corners} {
    set format "%-9s %7s %9s %10s %9s %9s %9s %9s"
    lappend lines [format $format corner samples "margin" "at sample" "step min" "step max" "widen min" uncovered]
    lappend lines [format $format "" "" "units" "" "ps" "ps" "ps" ""]
    foreach name [names $corners] {
        set rows [lmap row $table {expr {[dict get $row corner] eq $name ? $row : [continue]}}]
        set worst [cusvern::fit::least $rows margin_units]
        set figures {}
        foreach {key pick} {step_min_ps least step_max_ps greatest widen_min_ps least} {
            if {[dict exists $worst $key]} {
                lappend figures [format %.3f [dict get [cusvern::fit::$pick $rows $key] $key]]
            } else {
                lappend figures -
            }
        }
        lappend lines [format $format $name [llength $rows] [dict get $worst margin_units] \
            [dict get $worst sample] {*}$figures [llength [uncovered $rows]]]
    }
    return [join $lines \n]
}

proc cusvern::flow::seeds {first count} {
    set seeds {}
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend seeds [expr {$first + $sample}]
    }
    return $seeds
}

# Nominal runs of the sizing at every point of a grid of bank counts and
# drawn skews, at every corner, in one pool. Returns {bank skew results} for
# every point, results by corner.
proc cusvern::flow::grid {root spec corners sizes banks skews folder} {
    set kit [dict get $spec kit]
    set jobs {}
    set points {}
    foreach bank $banks {
        foreach skew $skews {
            set point [file join $folder n${bank}_k$skew]
            set sizing [file join $point sizing.tcl]
            cusvern::sizing::write $sizing [list "grid point of the sizing model"] \
                [dict replace $sizes trim_n $bank skew_units $skew]
            set netlists [netlists $root $sizing [file join $point netlist]]
            foreach corner $corners {
                lappend jobs [cusvern::runner::job [file join $point [dict get $corner name]] \
                    [cusvern::bench::energy_deck $corner $netlists $kit] $kit]
            }
            lappend points $bank $skew
        }
    }
    set manifest [file join $folder grid.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest $cusvern::flow::workers "nominal runs"
    set results [cusvern::characterise::collect $jobs [cusvern::bench::energy_expected]]

    set runs {}
    set transients 0
    set index 0
    foreach {bank skew} $points {
        set table [dict create]
        foreach corner $corners {
            set result [lindex $results $index]
            dict set table [dict get $corner name] $result
            incr transients [expr {round([dict get $result transients])}]
            incr index
        }
        lappend runs $bank $skew $table
    }
    return [list $runs $transients]
}

proc cusvern::flow::span {low high} {
    set values {}
    for {set value $low} {$value <= $high} {incr value} {
        lappend values $value
    }
    return $values
}

# A direct run covers when its table covers every sample and asks for no
# more than its own bank.
proc cusvern::flow::covers {entry} {
    expr {[dict get $entry least count] <= [dict get $entry bank]
        && [llength [uncovered [dict get $entry run table]]] == 0}
}

# The settled direct run among runs {bank {bank run least}}: the least bank
# that covers and that either asks for exactly that bank or has a run of one
# unit fewer that does not cover. Empty when no run settles.
proc cusvern::flow::settled {runs} {
    foreach bank [lsort -integer [dict keys $runs]] {
        set entry [dict get $runs $bank]
        if {![covers $entry]} {
            continue
        }
        set below [expr {$bank - 1}]
        if {[dict get $entry least count] == $bank || ([dict exists $runs $below] && ![covers [dict get $runs $below]])} {
            return $entry
        }
    }
    return ""
}

# The bank of the next direct run. The count that the last table asked for
# is taken while it lies between the greatest bank that did not cover and the
# least that did. A table can ask for a count already run, as when 42 units
# asked for 46 and 46 asked for 42 on the small spec, and then the gap
# between the two is halved. Empty when nothing is left to run.
proc cusvern::flow::next_bank {runs asked} {
    set low ""
    set high ""
    dict for {bank entry} $runs {
        if {[covers $entry]} {
            if {$high eq "" || $bank < $high} {
                set high $bank
            }
        } elseif {$low eq "" || $bank > $low} {
            set low $bank
        }
    }
    if {![dict exists $runs $asked] && $asked >= 2
        && ($high eq "" || $asked < $high) && ($low eq "" || $asked > $low)} {
        return $asked
    }
    if {$high ne "" && $low ne "" && $high - $low > 1} {
        return [expr {($low + $high) / 2}]
    }
    if {$high ne "" && $low eq "" && $high > 2 && ![dict exists $runs [expr {$high - 1}]]} {
        return [expr {$high - 1}]
    }
    if {$low ne "" && $high eq "" && ![dict exists $runs [expr {$low + 1}]]} {
        return [expr {$low + 1}]
    }
    return ""
}

# every bank run and the count that its table asks for
proc cusvern::flow::asked {runs} {
    set parts {}
    foreach bank [lsort -integer [dict keys $runs]] {
        lappend parts "$bank asks for [dict get $runs $bank least count]"
    }
    return [join $parts {, }]
}

# Nominal bank sweeps of a sizing at every corner: each bank alone over
# every code. Returns the results by corner, the count of transients and
# the netlists that the sweeps ran on.
proc cusvern::flow::banks {root spec corners sizes folder} {
    set sizing [file join $folder sizing.tcl]
    cusvern::sizing::write $sizing [list "bank sweep of the sizing"] $sizes
    set netlists [netlists $root $sizing [file join $folder netlist]]
    return [list {*}[bank_runs $corners $netlists [dict get $spec kit] [dict get $sizes trim_n] $folder] $netlists]
}

proc cusvern::flow::bank_runs {corners netlists kit size folder} {
    per_corner $corners $netlists $kit $folder bank "bank sweeps" cusvern::bench::bank_deck \
        [cusvern::bench::bank_expected $size]
}

# The rising delays of each bank at codes 0 to size, by corner, from the
# bank sweeps: the clock bank at +code, the data bank at -code.
proc cusvern::flow::bank_rises {table size} {
    set banks [dict create]
    dict for {name result} $table {
        set clock {}
        set data [list [dict get $result data_rise_ps_p0]]
        for {set code 0} {$code <= $size} {incr code} {
            lappend clock [dict get $result clock_rise_ps_p$code]
            if {$code > 0} {
                lappend data [dict get $result data_rise_ps_m$code]
            }
        }
        dict set banks $name [dict create clock $clock data $data]
    }
    return $banks
}

# The line runs of a sizing's netlists at every corner, in folder: every
# stage at +N and at -N, for the energy bound and the recovery. Returns the
# results by corner and the count of transients.
proc cusvern::flow::lines {spec corners netlists folder} {
    per_corner $corners $netlists [dict get $spec kit] $folder line "line runs" \
        [list cusvern::bench::line_deck [dict get $spec stages]] [cusvern::bench::line_expected]
}

# The widening runs of a direct run: every sample of records on its own seed,
# on the run's netlists, at the data codes given, with the data delays of
# the direct run's sweep at those codes. Returns the records of
# select::widening and the count of transients.
proc cusvern::flow::widening_runs {corners records nominal netlists kit codes folder} {
    set jobs {}
    foreach record $records {
        set name [dict get $record corner]
        foreach item $corners {
            if {[dict get $item name] eq $name} {
                set corner $item
            }
        }
        set deck [cusvern::bench::widen_deck $corner $netlists $kit [dict get $record seed] [dict get $nominal $name] $codes]
        lappend jobs [cusvern::runner::job [file join $folder $name sample_[dict get $record sample]] $deck $kit]
    }
    set manifest [file join $folder widening.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest $cusvern::flow::workers "widening runs"
    set results [cusvern::characterise::collect $jobs [cusvern::bench::widen_expected $codes]]
    set rows {}
    set transients 0
    foreach record $records result $results {
        set row [dict create corner [dict get $record corner] sample [dict get $record sample] \
            seed [dict get $record seed] width_ps [dict get $record width_ps] codes $codes]
        # the data bank's delays from the sweep of the direct run
        set rises {}
        foreach code $codes {
            set index [lsearch -exact -integer [dict get $record codes] $code]
            if {$index < 0} {
                fail "[dict get $record corner] sample [dict get $record sample]: the direct run did not simulate data code $code"
            }
            lappend rises [lindex [dict get $record data_rise_ps] $index]
        }
        dict set row rise_ps $rises
        foreach {key figure} {reached data_reached pulse_in_ps data_pulse_in_ps pulse_out_ps data_pulse_out_ps} {
            dict set row $key [lmap code $codes {dict get $result ${figure}_w$code}]
        }
        lappend rows $row
        incr transients [expr {round([dict get $result transients])}]
    }
    return [list $rows $transients]
}
