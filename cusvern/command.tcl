namespace eval cusvern {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: cusvern.tcl size SPEC \[--check\] \[--workers N\] \[--out FOLDER\] \[--sizing FILE\] \[--resume\] \[--over-energy\]
       cusvern.tcl prove SPEC \[--workers N\] \[--out FOLDER\] \[--sizing FILE\] \[--resume\]
       cusvern.tcl unit SPEC \[--workers N\] \[--out FOLDER\] \[--sizing FILE\] \[--resume\] \[--samples \[--mismatch latch|stage\]\]"
}

proc cusvern::usage_error {message} {
    variable usage
    return -code error -errorcode {CUSVERN USAGE} "$message\n$usage"
}

proc cusvern::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        size {
            return [size {*}$arguments]
        }
        prove {
            return [prove {*}$arguments]
        }
        unit {
            return [unit {*}$arguments]
        }
        "" {
            usage_error "no command given"
        }
        default {
            usage_error "unknown command '$command'"
        }
    }
}

# Options of size and prove. Returns a dict of them.
proc cusvern::options {command arguments} {
    set options [dict create check 0 workers 0 out "" sizing "" spec "" resume 0 over_energy 0 samples 0 mismatch all]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --check {
                if {$command ne "size"} {
                    usage_error "$command takes no --check"
                }
                dict set options check 1
            }
            --resume {
                dict set options resume 1
            }
            --samples {
                if {$command ne "unit"} {
                    usage_error "$command takes no --samples"
                }
                dict set options samples 1
            }
            --mismatch {
                if {$command ne "unit"} {
                    usage_error "$command takes no --mismatch"
                }
                set arguments [lassign $arguments value]
                if {$value ni {latch stage}} {
                    usage_error "--mismatch takes latch or stage, not '$value'"
                }
                dict set options mismatch $value
            }
            --over-energy {
                if {$command ne "size"} {
                    usage_error "$command takes no --over-energy"
                }
                dict set options over_energy 1
            }
            --workers {
                set arguments [lassign $arguments workers]
                if {![string is integer -strict $workers] || $workers < 1} {
                    usage_error "--workers takes a count of at least 1, not '$workers'"
                }
                dict set options workers $workers
            }
            --out - --sizing {
                set arguments [lassign $arguments value]
                if {$value eq ""} {
                    usage_error "$word takes a path"
                }
                dict set options [string range $word 2 end] $value
            }
            default {
                if {[string match -* $word] || [dict get $options spec] ne ""} {
                    usage_error "unexpected argument '$word'"
                }
                dict set options spec $word
            }
        }
    }
    if {[dict get $options spec] eq ""} {
        usage_error "no spec file given"
    }
    if {[dict get $options mismatch] ne "all" && ![dict get $options samples]} {
        usage_error "--mismatch needs --samples"
    }
    return $options
}

# Options, spec, corners and name of a size or prove run, as one dict.
proc cusvern::begin {command arguments} {
    set run [options $command $arguments]
    set cusvern::flow::workers [dict get $run workers]
    set cusvern::runner::resume [dict get $run resume]
    set spec_path [dict get $run spec]
    set spec [cusvern::spec::read $spec_path]
    return [dict replace $run spec_path $spec_path spec $spec corners [cusvern::spec::corners $spec] \
        name [file rootname [file tail $spec_path]]]
}

proc cusvern::size {args} {
    variable root
    set setup [begin size $args]
    dict with setup {}
    puts "$spec_path: [llength $corners] corners, [dict get $spec samples] samples at each, seeds [dict get $spec seed] to [expr {[dict get $spec seed] + [dict get $spec samples] - 1}]"
    puts [cusvern::spec::corner_table $corners]
    set elements [cusvern::spec::elements $spec]
    set budget [expr {[dict get $spec energy_max_pj] - [cusvern::spec::energy_margin $spec]}]
    puts "\nelement sizes to search, over the starting sizes[expr {[dict exists $spec elements] ? "" : " (the tool's list)"}]"
    dict for {element overrides} $elements {
        puts [format "  %-12s %s" $element [expr {[dict size $overrides] == 0 ? "the starting sizes" : $overrides}]]
    }
    puts "energy bound at schematic level: energy_max_pj less energy_margin_pj, [format %.3f $budget] pJ"
    if {$check} {
        return
    }

    set start_path [file join $root sizing tdc16.tcl]
    set start [cusvern::sizing::read_all $start_path]
    if {$sizing eq ""} {
        set sizing [file join $root sizing $name.tcl]
    }
    if {$out eq ""} {
        set out [file join $root build size $name]
    }
    file mkdir $out
    set began [clock milliseconds]
    set tried {}
    set results [dict create]
    set index 0
    dict for {element overrides} $elements {
        incr index
        puts "\n=== element size $index of [dict size $elements]: $element"
        set figures [dict create name $element passed 0 over 0 count "" skew "" need "" energy_pj "" \
            recovery_ps "" recovery_held "" widening_ps "" widening_died "" transients 0 stopped ""]
        if {[catch {size_one $root $spec $corners [dict merge $start $overrides] [file join $out $element] \
            $budget $over_energy figures} result options]} {
            # a failed run or a garbled figure ends the search, a rule only the size
            if {[lrange [dict get $options -errorcode] 0 1] ne {CUSVERN STOP}} {
                return -options $options $result
            }
            dict set figures stopped $result
            puts "$element stopped: $result"
        } else {
            dict set results $element $result
            dict set figures passed 1
        }
        lappend tried $figures
    }

    puts "\nevery element size tried"
    puts [search_table $tried]
    cusvern::characterise::write_csv [file join $out search.csv] $tried
    set transients [tcl::mathop::+ 0 {*}[lmap row $tried {dict get $row transients}]]
    set chosen [cusvern::select::least_energy $tried]
    if {$chosen eq ""} {
        set reasons [lmap row $tried {string cat [dict get $row name] ": " [dict get $row stopped]}]
        puts "stage-bench transients: $transients"
        if {[llength $tried] == 1} {
            fail_size [dict get [lindex $tried 0] stopped]
        }
        fail_size "no element size passed every rule:\n  [join $reasons "\n  "]"
    }
    set result [dict get $results [dict get $chosen name]]
    puts [format "chosen: %s, the least energy of the sizes that passed, %.3f pJ at %d units a bank" \
        [dict get $chosen name] [dict get $chosen energy_pj] [dict get $chosen count]]

    # the sizing file and its coverage table
    set table [dict get $result table]
    set worst [dict get $result worst]
    set header [list "generated by cusvern, tclsh cusvern/cusvern.tcl size $spec_path" \
        "element size [dict get $chosen name] of [dict size $elements] searched over the cells at [file tail $start_path], from its characterisation and direct runs" \
        [format "least margin %d units at %s sample %d, coverage table in %s" [dict get $worst margin_units] \
            [dict get $worst corner] [dict get $worst sample] [file tail [coverage_path $sizing]]] \
        [format "energy bound %.3f pJ, least widening margin %.2f ps, largest recovery change %.3f ps" \
            [dict get $chosen energy_pj] [dict get $chosen widening_ps] [dict get $chosen recovery_ps]]]
    cusvern::sizing::write $sizing $header [dict get $result sizes]
    cusvern::characterise::write_csv [coverage_path $sizing] $table
    cusvern::characterise::write_csv [file join $out coverage.csv] $table
    puts "\nwrote $sizing and [coverage_path $sizing]"

    set title [format "%s sizing, %s, N = %d, unit %s um, skew %d units" $name [dict get $chosen name] \
        [dict get $result bank] [join [dict get $result unit] " x "] [dict get $result skew]]
    plots $out [file join $out coverage.csv] $title

    puts "stage-bench transients: $transients"
    puts [format "wall time: %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    if {[dict get $chosen over]} {
        fail_size [format "the energy bound of %s, %.3f pJ, lies above energy_max_pj less energy_margin_pj (%.3f pJ); the sizing is written" \
            [dict get $chosen name] [dict get $chosen energy_pj] $budget]
    }
}

# Every size tried with its count, need per unit, energy bound, recovery,
# least widening margin and the figure that stopped it.
proc cusvern::search_table {rows} {
    set format "%-12s %6s %5s %7s %8s %9s %9s  %s"
    lappend lines [format $format size count skew need "energy" recovery "widening" result]
    lappend lines [format $format "" units units "" pJ ps "ps" ""]
    foreach row $rows {
        set cells {}
        foreach {key form} {count %d skew %d need %.3f energy_pj %.3f recovery_ps %.3f widening_ps %.2f} {
            lappend cells [cell [dict get $row $key] $form]
        }
        if {[dict get $row widening_died] ne "" && [dict get $row widening_died] > 0} {
            lset cells end "dies [dict get $row widening_died]x"
        }
        if {[dict get $row recovery_held] ne "" && [dict get $row recovery_held] > 0} {
            lset cells 4 "held [dict get $row recovery_held]x"
        }
        set outcome [expr {[dict get $row passed] ? ([dict get $row over] ? "passed, over the energy bound" : "passed") : "stopped: [dict get $row stopped]"}]
        lappend lines [format $format [dict get $row name] {*}$cells $outcome]
    }
    return [join $lines \n]
}

# The line runs of a sizing with the energy bound and the recovery, printed
# and entered into figures. Returns the problems, the energy rows first.
proc cusvern::line_rules {spec corners netlists folder budget figures_name} {
    upvar 1 $figures_name figures
    lassign [cusvern::flow::lines $spec $corners $netlists $folder] results count
    dict incr figures transients $count
    set bound [cusvern::select::energy_bound $results [dict get $spec stages]]
    set recovery [cusvern::select::recovery $results $cusvern::bench::low_floor_ps]
    puts [bound_table $bound]
    puts [recovery_table $recovery]
    dict set figures energy_pj [dict get [cusvern::fit::greatest $bound bound_pj] bound_pj]
    # a held line's change is not the line's, so it gives no figure
    set changes [lmap row $recovery {expr {[dict get $row held] ? [continue] : [dict create change [expr {abs([dict get $row change_ps])}]]}}]
    dict set figures recovery_held [expr {[llength $recovery] - [llength $changes]}]
    dict set figures recovery_ps [expr {[llength $changes] == 0 ? "" : [dict get [cusvern::fit::greatest $changes change] change]}]
    set energy [cusvern::select::bound_problems $bound $budget]
    set restore [cusvern::select::recovery_problems $recovery $cusvern::select::recovery_max_ps $cusvern::bench::latch_reset_ps]
    return [list $energy $restore $bound $recovery]
}

# Stops a size whose line runs break the recovery, or the energy bound
# unless over_energy is set. Returns 1 for a bound that was let past.
proc cusvern::refuse_lines {energy restore bank budget over_energy} {
    if {[llength $restore] > 0} {
        stop_size "recovery at $bank units: [join $restore {; }]"
    }
    if {[llength $energy] == 0} {
        return 0
    }
    if {!$over_energy} {
        stop_size "energy bound at $bank units over [format %.3f $budget] pJ: [join $energy {; }] (--over-energy goes on)"
    }
    puts "over the energy bound, going on with --over-energy: [join $energy {; }]"
    return 1
}

# a value in its format, or - for none; expr would turn a formatted
# number back into a number
proc cusvern::cell {value form} {
    if {$value eq ""} {
        return -
    }
    return [format $form $value]
}

# a row a corner and state: one stage, its latch, the two extra clock
# elements and the conversion, with the bound on the row of the larger state
proc cusvern::bound_table {rows} {
    set format "%-9s %5s %9s %9s %9s %11s %9s"
    lappend lines [format $format corner code stage latch capture conversion bound]
    lappend lines [format $format "" "" fJ fJ fJ pJ pJ]
    foreach row $rows {
        dict with row {}
        foreach sign {p m} code {+N -N} {
            set bound ""
            if {$code eq $state} {
                set bound [format %.3f $bound_pj]
            }
            lappend lines [format "%-9s %5s %9.2f %9.2f %9.2f %11.3f %9s" $corner $code [set stage_${sign}_fj] \
                [set latch_${sign}_fj] [set capture_${sign}_fj] [set conversion_${sign}_pj] $bound]
        }
    }
    return [join $lines \n]
}

proc cusvern::recovery_table {rows} {
    set format "%-9s %5s %9s %9s %10s %10s %9s %9s %8s"
    lappend lines [format $format corner code "low clock" "low data" "out clock" "out data" "paused" recovered change]
    lappend lines [format $format "" "" ps ps ps ps "ps" ps ps]
    foreach row $rows {
        dict with row {
            set shown [list [cell $out_low_clock_ps %.0f] [cell $out_low_data_ps %.0f] [cell $change_ps %+.3f]]
            if {$held} {
                set shown {held held -}
            }
            lappend lines [format "%-9s %5s %9.0f %9.0f %10s %10s %9.3f %9.3f %8s" $corner $state $low_clock_ps $low_data_ps \
                {*}[lrange $shown 0 1] $width_paused_ps $width_recovered_ps [lindex $shown 2]]
        }
    }
    return [join $lines \n]
}

# One element size through every step of the sizing, in folder out. It
# fills figures as it goes, so a size that stops leaves what it reached, and
# returns the sizing, its direct run's table and its figures. A step or rule
# that a size fails stops it with an error of code CUSVERN STOP that names
# the figure.
proc cusvern::size_one {root spec corners start out budget over_energy figures_name} {
    upvar 1 $figures_name figures
    set workers $cusvern::flow::workers
    file mkdir $out
    set start_path [file join $out start.tcl]
    cusvern::sizing::write $start_path [list "starting sizes of this element size"] $start
    set netlists [cusvern::flow::netlists $root $start_path [file join $out netlist]]
    set drawn [list [dict get $start unit_w] [dict get $start unit_l]]
    set candidates [cusvern::characterise::candidates {*}$drawn]

    puts "\ndelay fits and direct unit steps at [llength $corners] corners"
    lassign [cusvern::characterise::corners $corners $netlists [dict get $spec kit] $candidates $drawn $out $workers] fits corner_transients points
    dict incr figures transients $corner_transients
    puts [cusvern::characterise::fit_table $fits]
    cusvern::characterise::write_csv [file join $out fits.csv] [dict values $fits]
    cusvern::characterise::write_csv [file join $out fit_points.csv] $points
    set written [cusvern::plot::delay_load [file join $out fit_points.csv] [file join $out delay_load]]
    puts "plot: [join [lsearch -all -inline $written *.png] {, }]"

    # a bent fit voids every step, so stop before the samples
    set problems [cusvern::characterise::flagged $fits]
    if {[llength $problems] > 0} {
        stop_size "flagged fits: [join $problems {; }]"
    }

    set total [expr {[llength $corners] * [dict get $spec samples]}]
    puts "\nstage bench at $total corner samples"
    lassign [cusvern::characterise::samples $spec $corners $fits $netlists $candidates $out $workers] rows sample_transients
    dict incr figures transients $sample_transients
    set characterisation [file join $out characterisation.csv]
    cusvern::characterise::write_csv $characterisation $rows

    set slow [dict get [cusvern::fit::greatest [dict values $fits] clock_rise_ps] corner]
    set fast [dict get [cusvern::fit::least [dict values $fits] clock_rise_ps] corner]
    set shown [lsort -unique [list [dict get [lindex $corners 0] name] $slow $fast]]
    puts "\nstep of one unit through the fit (ps), at the nominal corner and the slowest and fastest"
    puts [cusvern::characterise::step_table $fits $shown $candidates]

    set summary [cusvern::characterise::summary $rows $corners $drawn]
    cusvern::characterise::write_csv [file join $out summary.csv] $summary
    puts "\ncode width of the stage at the latch decisions, code 0, over the samples"
    puts [cusvern::characterise::summary_table $summary]
    puts "\nwrote $characterisation, [file join $out fits.csv] and [file join $out summary.csv]"
    puts "characterisation transients: $sample_transients at the samples, $corner_transients in the corner fits"

    # unit, drawn skew and count from the characterisation
    set judged [unit_rows $fits $summary $candidates $corners]
    puts "\nneed per drawn unit, 4 sigma_rel d_off / s, the larger bank at every corner"
    puts [need_table $judged $corners]
    puts "\nsteps of every candidate over the corners and banks, without mismatch, at the first code"
    puts [candidate_table $judged [dict get $spec step_min_ps] [dict get $spec step_max_ps]]
    set unit [cusvern::select::unit $judged [dict get $spec step_min_ps] [dict get $spec step_max_ps]]
    dict set figures need [dict get $unit need]
    set tag [dict get $unit tag]
    set groups [cusvern::select::by_corner $rows [cusvern::flow::names $corners]]
    set choice [cusvern::select::skew $groups $tag [dict get $spec lsb_ps] [dict get $spec step_min_ps] [dict get $spec step_max_ps]]
    if {[dict get $choice count] < 0} {
        stop_size "unit [join [dict get $unit candidate] x] um: [dict get $choice corner] sample [dict get $choice sample]: [dict get $choice reason]"
    }
    puts [format "unit %s um, weakest step %.3f ps, half-width copy %.3f ps, need per unit up to %.3f; the fitted steps of the characterised cell ask for %d units a bank at a drawn skew of %d units" \
        [join [dict get $unit candidate] x] [dict get $unit step_ps] [dict get $unit half_ps] [dict get $unit need] \
        [dict get $choice count] [dict get $choice skew]]

    # The bank count and drawn skew move every delay of the stage, and the
    # cell around the stage under test moves with them, so the fitted steps
    # alone misplace both. A grid of nominal runs gives a model of each corner.
    set sizes $start
    dict set sizes unit_w [lindex [dict get $unit candidate] 0]
    dict set sizes unit_l [lindex [dict get $unit candidate] 1]
    set centre [dict get $choice count]
    set middle 0
    set names [cusvern::flow::names $corners]
    for {set pass 1} {$pass <= 3} {incr pass} {
        set banks [list [expr {max(2, $centre - 8)}] $centre [expr {$centre + 8}]]
        set skews [list [expr {$middle - 4}] $middle [expr {$middle + 4}]]
        puts "\nnominal grid $pass: [join $banks {, }] units a bank, drawn skew [join $skews {, }] units"
        lassign [cusvern::flow::grid $root $spec $corners $sizes $banks $skews [file join $out grid_$pass]] runs count
        dict incr figures transients $count
        set model [cusvern::select::model $runs $names]
        foreach count $banks {
            set need [cusvern::select::count [cusvern::select::moved $groups $fits $tag $model $count $middle] $tag 0 \
                [dict get $spec lsb_ps] [dict get $spec step_min_ps] [dict get $spec step_max_ps]]
            if {[dict get $need count] < 0} {
                puts "  model at $count units, drawn skew $middle: [dict get $need corner] sample [dict get $need sample]: [dict get $need reason]"
            } else {
                puts "  model at $count units, drawn skew $middle: asks for [dict get $need count], set by [dict get $need corner] sample [dict get $need sample]"
            }
        }
        set best [cusvern::select::settle $groups $fits $tag $model [dict get $spec lsb_ps] \
            [dict get $spec step_min_ps] [dict get $spec step_max_ps] [cusvern::flow::span 2 [expr {4 * $centre + 16}]] \
            [cusvern::flow::span [expr {$middle - 16}] [expr {$middle + 16}]]]
        set bank [dict get $best count]
        set skew [dict get $best skew]
        puts [format "model: %d units a bank at a drawn skew of %d units, set by %s sample %d" \
            $bank $skew [dict get $best corner] [dict get $best sample]]
        if {abs($bank - $centre) <= 8 && abs($skew - $middle) <= 4} {
            break
        }
        set centre $bank
        set middle $skew
    }
    dict set sizes skew_units $skew
    dict set figures count $bank
    dict set figures skew $skew

    # least step at the first code and greatest at the last, nominal
    puts "\nbank sweeps at $bank units a bank and a drawn skew of $skew units, every code of each bank at every corner"
    lassign [cusvern::flow::banks $root $spec $corners [dict replace $sizes trim_n $bank] [file join $out banks]] banks count model_netlists
    dict incr figures transients $count
    set extremes [cusvern::select::step_extremes [cusvern::flow::bank_rises $banks $bank]]
    puts [extremes_text $extremes]
    set problems [cusvern::select::step_problems $extremes [dict get $spec step_min_ps] [dict get $spec step_max_ps]]
    if {[llength $problems] > 0} {
        stop_size "unit [join [dict get $unit candidate] x] um at $bank units: [join $problems {; }]"
    }

    # The direct runs cost a transient a code, so a count whose line runs
    # break the energy bound or the recovery stops here.
    puts "\nline runs at $bank units a bank and a drawn skew of $skew units: every stage at +$bank and at -$bank, two conversions"
    lassign [line_rules $spec $corners $model_netlists [file join $out lines_model] $budget figures] energy restore
    refuse_lines $energy $restore $bank $budget $over_energy

    # direct runs of the sizing until one settles
    set runs [dict create]
    for {set round 1} {$round <= $cusvern::flow::rounds} {incr round} {
        dict set sizes trim_n $bank
        puts "\ndirect run $round: $bank units a bank, every code at every corner and sample"
        set run [cusvern::flow::direct $root $spec $corners $sizes [file join $out direct_$round]]
        dict incr figures transients [dict get $run transients]
        set table [dict get $run table]
        set least [cusvern::select::least_count $table $bank 1]
        puts [cusvern::flow::margin_table $table $corners]
        set count [dict get $least count]
        puts "least count from this table: $count, set by [cusvern::flow::row_text [dict get $least worst]]"
        dict set runs $bank [dict create bank $bank run $run least $least]
        set stepping [lmap row $table {expr {[dict get $row step_min_ps] < [dict get $spec step_min_ps] || [dict get $row step_max_ps] > [dict get $spec step_max_ps] ? $row : [continue]}}]
        if {[llength $stepping] > 0} {
            stop_size "[llength $stepping] samples have a step outside [dict get $spec step_min_ps] to [dict get $spec step_max_ps] ps, which no count mends, first [cusvern::flow::row_text [lindex $stepping 0]]"
        }
        if {[cusvern::flow::settled $runs] ne ""} {
            break
        }
        set bank [cusvern::flow::next_bank $runs $count]
        if {$bank eq ""} {
            break
        }
    }
    set result [cusvern::flow::settled $runs]
    if {$result eq ""} {
        stop_size "the count did not settle in [dict size $runs] direct runs: [cusvern::flow::asked $runs]"
    }
    set bank [dict get $result bank]
    dict set figures count $bank
    if {[dict get $result least count] != $bank} {
        puts "$bank units a bank is the least count that a direct run covered, because the run of one unit fewer did not cover"
    }
    set run [dict get $result run]
    set table [dict get $run table]
    set uncovered [cusvern::flow::uncovered $table]
    if {[llength $uncovered] > 0} {
        stop_size "[llength $uncovered] samples uncovered at the settled count, first [cusvern::flow::row_text [lindex $uncovered 0]]"
    }

    # the energy bound and the recovery at the settled count
    puts "\nline runs at the settled count, $bank units a bank"
    lassign [line_rules $spec $corners [dict get $run netlists] [file join $out lines] $budget figures] energy restore bound recovery
    dict set figures over [refuse_lines $energy $restore $bank $budget $over_energy]
    cusvern::characterise::write_csv [file join $out bound.csv] $bound
    cusvern::characterise::write_csv [file join $out recovery.csv] $recovery

    # The widening of the data element for a narrow pulse, every sample. It
    # runs last, so a size that it stops still has every other figure.
    set codes [cusvern::select::widening_codes $table $bank]
    puts "\nwidening runs at $bank units: a STOP pulse of $cusvern::bench::pulse_ps ps, data codes 0 to [lindex $codes end] at every corner and sample"
    lassign [cusvern::flow::widening_runs $corners [dict get $run records] [dict get $run energy] [dict get $run netlists] \
        [dict get $spec kit] $codes [file join $out widening]] records count
    dict incr figures transients $count
    set widening [cusvern::select::widening $records]
    cusvern::characterise::write_csv [file join $out widening.csv] $widening
    set died [llength [lmap row $widening {expr {[dict get $row reached] != 2 ? $row : [continue]}}]]
    dict set figures widening_died $died
    set least [cusvern::select::least_widening $widening]
    if {$least ne ""} {
        dict set figures widening_ps [dict get $least margin_ps]
        puts [format "least widening margin %.2f ps: %s sample %d at data code %d, widening %.2f ps against %.2f ps" \
            [dict get $least margin_ps] [dict get $least corner] [dict get $least sample] [dict get $least code] \
            [dict get $least widening_ps] [dict get $least need_ps]]
    }
    if {$died > 0} {
        puts "the pulse died in $died of [llength $widening] cases"
    }
    set problems [cusvern::select::widening_problems $widening $cusvern::bench::pulse_ps]
    if {[llength $problems] > 0} {
        stop_size "widening at $bank units, [llength $problems] of [llength $widening] cases: [join [lrange $problems 0 2] {; }]"
    }
    return [dict create sizes [dict get $run sizes] bank $bank skew $skew unit [dict get $unit candidate] \
        table $table worst [dict get $result least worst]]
}

# The figures of a sizing's own unit at every corner without mismatch: the
# delay of a disabled unit against none (d_off), the step on the converted
# and on the trailing edge, the step of its half-width copy, the least and
# greatest step over every code of both banks, the energy of the stage at
# codes 0, +N and -N and its trailing edge with the whole bank enabled. With
# --samples the spec's samples give sigma_rel and the need per drawn unit.
# --mismatch latch or stage copies the other cell's netlist with mm_ok=0 on
# every kit device. The two extra clock elements of the bench are tdc_stage
# instances, so they draw no mismatch with --mismatch latch and draw theirs
# with --mismatch stage.
proc cusvern::unit {args} {
    variable root
    set setup [begin unit $args]
    dict with setup {}
    if {$sizing eq ""} {
        set sizing [file join $root sizing tdc16.tcl]
    }
    set sizes [bank_sizing $sizing 1 "the bank sweep needs a whole count of at least 1"]
    set bank [dict get $sizes trim_n]
    if {$out eq ""} {
        set out [file join $root build unit [file rootname [file tail $sizing]]]
    }
    file mkdir $out
    set began [clock milliseconds]
    set drawn [list [dict get $sizes unit_w] [dict get $sizes unit_l]]
    foreach problem [cusvern::sizing::unit_problems $sizes] {
        fail_size "$sizing: $problem"
    }
    puts "$spec_path: unit [join $drawn " x "] um of $sizing, $bank units a bank, skew [dict get $sizes skew_units] units, [llength $corners] corners"
    set netlists [cusvern::flow::netlists $root $sizing [file join $out netlist]]
    set kit [dict get $spec kit]

    puts "\ndelay fits at [llength $corners] corners"
    lassign [cusvern::characterise::corners $corners $netlists $kit [list $drawn] $drawn $out $workers] fits transients
    puts [cusvern::characterise::fit_table $fits]
    puts "\nbank sweeps, every code of each bank at every corner"
    lassign [cusvern::flow::bank_runs $corners $netlists $kit $bank [file join $out banks]] banks count
    incr transients $count

    set needs ""
    if {$samples} {
        set sampled $netlists
        if {$mismatch eq "latch"} {
            lset sampled 0 [cusvern::flow::without_mismatch [lindex $netlists 0] [file join $out netlist_latch_mismatch]]
        } elseif {$mismatch eq "stage"} {
            lset sampled 1 [cusvern::flow::without_mismatch [lindex $netlists 1] [file join $out netlist_stage_mismatch]]
        }
        puts "\nstage bench at [expr {[llength $corners] * [dict get $spec samples]}] corner samples, mismatch in [dict get {all "every device" latch "the latches only" stage "the stages only"} $mismatch]"
        lassign [cusvern::characterise::samples $spec $corners $fits $sampled [list $drawn] $out $workers] rows count
        incr transients $count
        set summary [cusvern::characterise::summary $rows $corners $drawn]
        cusvern::characterise::write_csv [file join $out characterisation.csv] $rows
        puts [cusvern::characterise::summary_table $summary]
        # a share of the sigma gives no need
        if {$mismatch eq "all"} {
            set needs [cusvern::select::needs $fits $summary [cusvern::bench::tag $drawn]]
        }
    }

    set table [unit_figures $fits $banks $needs $drawn $bank]
    cusvern::characterise::write_csv [file join $out unit.csv] $table
    puts "\nunit [join $drawn " x "] um on the inner node, without mismatch, clock bank (unit.csv holds both); step and d_off on the converted edge, fall on the trailing edge"
    puts [unit_table $table]
    set extremes [cusvern::select::step_extremes [cusvern::flow::bank_rises $banks $bank]]
    puts [extremes_text $extremes]
    puts "\nwrote [file join $out unit.csv]"
    puts "stage-bench transients: $transients"
    puts [format "wall time: %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
}

proc cusvern::unit_figures {fits banks needs drawn bank} {
    set tag [cusvern::bench::tag $drawn]
    set half [cusvern::bench::tag [cusvern::characterise::half $drawn]]
    set rises [cusvern::flow::bank_rises $banks $bank]
    set table {}
    dict for {name figures} $fits {
        set row [dict create corner $name]
        foreach line {clock data} {
            set off [dict get $figures unit_off_${line}_${tag}_ps]
            set step [dict get $figures unit_step_${line}_${tag}_ps]
            dict set row off_${line}_ps $off
            dict set row step_${line}_ps $step
            dict set row step_fall_${line}_ps [dict get $figures unit_fall_${line}_${tag}_ps]
            dict set row ratio_${line} [expr {$off / $step}]
            dict set row half_${line}_ps [dict get $figures unit_step_${line}_${half}_ps]
            dict set row fitted_${line}_ps [dict get $figures step_${line}_${tag}_ps]
            dict set row direct_${line}_ps [dict get $figures direct_${line}_ps]
        }
        set steps {}
        foreach line {clock data} {
            set delays [dict get $rises $name $line]
            for {set code 1} {$code < [llength $delays]} {incr code} {
                lappend steps [expr {[lindex $delays $code] - [lindex $delays [expr {$code - 1}]]}]
            }
        }
        dict set row bank_step_min_ps [tcl::mathfunc::min {*}$steps]
        dict set row bank_step_max_ps [tcl::mathfunc::max {*}$steps]
        set result [dict get $banks $name]
        foreach {key code} [list p0 p0 pn p$bank mn m$bank] {
            dict set row energy_stage_fj_$key [dict get $result energy_stage_fj_$code]
            dict set row energy_latch_fj_$key [dict get $result energy_latch_fj_$code]
        }
        dict set row clock_fall_ps_pn [dict get $result clock_fall_ps_p$bank]
        dict set row data_fall_ps_mn [dict get $result data_fall_ps_m$bank]
        foreach item $needs {
            if {[dict get $item corner] eq $name} {
                dict set row sigma_rel [dict get $item sigma_rel]
                dict set row need_clock [dict get $item need_clock]
                dict set row need_data [dict get $item need_data]
            }
        }
        lappend table $row
    }
    return $table
}

proc cusvern::unit_table {table} {
    set format "%-9s %6s %6s %6s %6s %6s %6s %13s %7s %7s %7s %8s %13s"
    lappend lines [format $format corner d_off step fall ratio half direct "bank steps" E0 E+N E-N "fall +N" need]
    lappend lines [format $format "" ps ps ps "" ps ps "min-max ps" fJ fJ fJ ps "clock/data"]
    foreach row $table {
        dict with row {
            set need -
            if {[info exists need_clock]} {
                set need [format "%.3f/%.3f" $need_clock $need_data]
            }
            lappend lines [format "%-9s %6.3f %6.3f %6.3f %6.2f %6.3f %6.3f %13s %7.1f %7.1f %7.1f %8.1f %13s" \
                $corner $off_clock_ps $step_clock_ps $step_fall_clock_ps $ratio_clock $half_clock_ps $direct_clock_ps \
                [format "%.3f-%.3f" $bank_step_min_ps $bank_step_max_ps] \
                $energy_stage_fj_p0 $energy_stage_fj_pn $energy_stage_fj_mn $clock_fall_ps_pn $need]
            unset -nocomplain need_clock need_data sigma_rel
        }
    }
    return [join $lines \n]
}

# One row a candidate, with its steps, its half-width copy and, from the
# samples, its greatest need per drawn unit over the corners.
proc cusvern::unit_rows {fits summary candidates corners} {
    set rows {}
    foreach row [cusvern::select::weakest $fits $candidates] {
        set needs [cusvern::select::needs $fits $summary [dict get $row tag]]
        set worst [cusvern::fit::greatest $needs need]
        dict set row need [dict get $worst need]
        dict set row need_corner [dict get $worst corner]
        dict set row needs $needs
        lappend rows $row
    }
    return $rows
}

proc cusvern::need_table {rows corners} {
    set names [cusvern::flow::names $corners]
    set header [format "%-12s" candidate]
    foreach name $names {
        append header [format " %8s" $name]
    }
    lappend lines $header
    foreach row $rows {
        set line [format "%-12s" [join [dict get $row candidate] x]]
        foreach name $names {
            foreach item [dict get $row needs] {
                if {[dict get $item corner] eq $name} {
                    append line [format " %8.3f" [dict get $item need]]
                }
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc cusvern::candidate_table {rows step_min_ps step_max_ps} {
    set format "%-12s %18s %18s %18s  %s"
    lappend lines [format $format candidate "weakest ps" "strongest ps" "half-width ps" verdict]
    foreach row $rows {
        set why [cusvern::select::reasons $row $step_min_ps $step_max_ps]
        lappend lines [format $format [join [dict get $row candidate] x] \
            [format "%.3f %s" [dict get $row step_ps] [dict get $row corner]] \
            [format "%.3f %s" [dict get $row strong_ps] [dict get $row strong_corner]] \
            [format "%.3f %s" [dict get $row half_ps] [dict get $row half_corner]] \
            [expr {[llength $why] == 0 ? "passes" : "refused: [join $why {, }]"}]]
    }
    return [join $lines \n]
}

proc cusvern::extremes_text {extremes} {
    dict with extremes {}
    return [format "least step %.3f ps (%s bank, code %d, %s), greatest step %.3f ps (%s bank, code %d, %s)" \
        [dict get $least step_ps] [dict get $least line] [dict get $least code] [dict get $least corner] \
        [dict get $greatest step_ps] [dict get $greatest line] [dict get $greatest code] [dict get $greatest corner]]
}

# A sizing file with its bank, whose trim_n is a whole count of at least
# least, or an error that ends with the reason given.
proc cusvern::bank_sizing {path least reason} {
    set sizes [cusvern::sizing::read_all $path]
    foreach key {trim_n skew_units unit_w unit_l} {
        if {![dict exists $sizes $key]} {
            fail_size "$path does not set $key"
        }
    }
    set bank [dict get $sizes trim_n]
    if {![string is integer -strict $bank] || $bank < $least} {
        fail_size "$path sets trim_n to $bank, $reason"
    }
    return $sizes
}

proc cusvern::fail_size {message} {
    return -code error -errorcode {CUSVERN SIZE} $message
}

# a size that a step or rule of the sizing refuses
proc cusvern::stop_size {message} {
    return -code error -errorcode {CUSVERN STOP} $message
}

proc cusvern::coverage_path {sizing} {
    return [file rootname $sizing].coverage.csv
}

proc cusvern::plots {out coverage title args} {
    set written [cusvern::plot::coverage $coverage [file join $out [file rootname [file tail $coverage]]] $title {*}$args]
    puts "plots: [join [lsearch -all -inline $written *.png] {, }]"
}

# The two proving runs of a sizing: an independent Monte Carlo run on seeds
# that the sizing never used, every sample of which must lie inside the reach
# of the banks, and the same sizing with one unit fewer, which must leave at
# least one sample uncovered under the sizing's own criterion.
proc cusvern::prove {args} {
    variable root
    set setup [begin prove $args]
    dict with setup {}
    if {$sizing eq ""} {
        set sizing [file join $root sizing $name.tcl]
    }
    set sizes [bank_sizing $sizing 2 "and the run with one unit fewer needs at least 2"]
    set bank [dict get $sizes trim_n]
    if {$out eq ""} {
        set out [file join $root build prove $name]
    }
    file mkdir $out
    set samples [dict get $spec samples]
    set first [expr {[dict get $spec seed] + $samples}]
    set budget [expr {3 * [llength $corners] * $samples * (2 * $bank + 8)}]
    puts "$spec_path: proving $sizing, $bank units a bank, unit [dict get $sizes unit_w] x [dict get $sizes unit_l] um, skew [dict get $sizes skew_units] units"
    puts "[llength $corners] corners, $samples samples at each"
    set began [clock milliseconds]

    # independent samples, unscaled, inside the whole reach
    puts "\nindependent run: seeds $first to [expr {$first + $samples - 1}], every sample inside the reach of $bank units"
    set run [cusvern::flow::covered $root $spec $corners $sizes [file join $out independent] \
        "$sizing, for the independent proving run" [cusvern::flow::seeds $first $samples] [list $bank] 0 0 "independent samples"]
    set transients [dict get $run transients]
    set independent [dict get $run table]
    set netlists [dict get $run netlists]
    cusvern::characterise::write_csv [file join $out independent.csv] $independent
    puts [cusvern::flow::margin_table $independent $corners]
    set outside [cusvern::flow::uncovered $independent]
    set least [cusvern::fit::least $independent margin_ps]
    puts [format "least margin %.2f ps: %s" [dict get $least margin_ps] [cusvern::flow::row_text $least]]
    foreach row $outside {
        puts "  outside the reach: [cusvern::flow::row_text $row]"
    }

    # one unit fewer, on the sizing's own seeds, scaled and with one unit to spare
    set fewer [expr {$bank - 1}]
    puts "\nrun with one unit fewer: $fewer units a bank, seeds [dict get $spec seed] to [expr {[dict get $spec seed] + $samples - 1}], the sizing's criterion"
    set run [cusvern::flow::covered $root $spec $corners [dict replace $sizes trim_n $fewer] [file join $out one_fewer] \
        "$sizing with one unit fewer, for the proving run" [cusvern::flow::seeds [dict get $spec seed] $samples] \
        [cusvern::flow::codes [expr {$fewer - 1}] $fewer] 1 1 "samples, one unit fewer"]
    incr transients [dict get $run transients]
    set reduced_table [dict get $run table]
    cusvern::characterise::write_csv [file join $out one_fewer.csv] $reduced_table
    puts [cusvern::flow::margin_table $reduced_table $corners]
    set short [cusvern::flow::uncovered $reduced_table]
    foreach row $short {
        puts "  uncovered: [cusvern::flow::row_text $row]"
    }

    # the sizing rules of the line runs hold for a proven sizing too
    puts "\nline runs of $sizing: every stage at +$bank and at -$bank, two conversions"
    set energy_budget [expr {[dict get $spec energy_max_pj] - [cusvern::spec::energy_margin $spec]}]
    set figures [dict create transients 0]
    lassign [line_rules $spec $corners $netlists [file join $out lines] $energy_budget figures] energy restore bound recovery
    incr transients [dict get $figures transients]
    cusvern::characterise::write_csv [file join $out bound.csv] $bound
    cusvern::characterise::write_csv [file join $out recovery.csv] $recovery

    plots $out [file join $out independent.csv] "$name independent samples, N = $bank" \
        "whole reach of $bank units" "correction, not scaled"
    plots $out [file join $out one_fewer.csv] "$name with one unit fewer, N = $fewer"
    puts "stage-bench transients: $transients (budget of the whole sizing with both proving runs: $budget)"
    puts [format "wall time: %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]

    set problems {}
    if {[llength $outside] > 0} {
        lappend problems "[llength $outside] independent samples lie outside the reach"
    }
    if {[llength $short] == 0} {
        lappend problems "every sample is covered with one unit fewer, so $bank is not the least count"
    }
    foreach problem [concat $energy $restore] {
        lappend problems $problem
    }
    if {[llength $problems] > 0} {
        fail_size "the sizing is not proven: [join $problems {; }]"
    }
    puts [format "proven: every independent sample inside the reach, %d uncovered with one unit fewer, an energy bound of %.3f pJ and a largest recovery change of %.3f ps" [llength $short] [dict get $figures energy_pj] [dict get $figures recovery_ps]]
}
