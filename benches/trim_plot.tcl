namespace eval trimplot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #7f7f7f}
}
source [file join $trimplot::root cusvern spec.tcl]
source [file join $trimplot::root cusvern limits.tcl]
source [file join $trimplot::root cusvern plot.tcl]

# bank -> units -> delay_ps, from one trim_steps.csv
proc trimplot::read_table {path} {
    if {![file exists $path]} {
        error "no trim table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "bank,units,delay_ps,step_ps"} {
        error "$path does not start with the trim table header"
    }
    set table [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        lassign [split $line ,] bank units delay
        if {$bank ni {clock data} || ![string is integer -strict $units] || ![string is double -strict $delay]} {
            error "$path line $row is garbled: $line"
        }
        if {[dict exists $table $bank $units]} {
            error "$path line $row repeats $bank at $units units"
        }
        dict set table $bank $units $delay
    }
    foreach bank {clock data} {
        if {![dict exists $table $bank 0]} {
            error "$path holds no $bank row at 0 units"
        }
        set count [dict size [dict get $table $bank]]
        for {set units 0} {$units < $count} {incr units} {
            if {![dict exists $table $bank $units]} {
                error "$path skips $bank at $units units"
            }
        }
    }
    return $table
}

# the code whose skew lies nearest the target, the lower code on a tie
proc trimplot::nearest_code {points target} {
    set best ""
    foreach {code skew} $points {
        set distance [expr {abs($skew - $target)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $code < $best)} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# code -> clock delay minus data delay, codes above 0 on the clock bank
proc trimplot::skew {table} {
    set clock0 [dict get $table clock 0]
    set data0 [dict get $table data 0]
    set points {}
    foreach units [lsort -integer -decreasing [dict keys [dict get $table data]]] {
        lappend points [expr {-$units}] [expr {$clock0 - [dict get $table data $units]}]
    }
    foreach units [lsort -integer [dict keys [dict get $table clock]]] {
        if {$units == 0} continue
        lappend points $units [expr {[dict get $table clock $units] - $data0}]
    }
    return $points
}

# The names of the [[corner]] entries of the limits file, in order.
proc trimplot::limit_corners {path} {
    set corners {}
    set seen {}
    foreach entry [cusvern::limits::entries [cusvern::limits::read $path] corner] {
        set where "[file tail $path] line [dict get $entry row]"
        if {![dict exists $entry keys name]} {
            error "$where: the \[\[corner\]\] entry has no name"
        }
        lassign [dict get $entry keys name] row value
        if {![regexp {^(?:"([A-Za-z0-9_]+)"|'([A-Za-z0-9_]+)')$} $value -> basic literal]} {
            error "[file tail $path] line $row: corner name $value is not a quoted name of letters, digits and _"
        }
        set name "$basic$literal"
        if {[dict exists $seen $name]} {
            error "$where: corner $name repeats [dict get $seen $name]"
        }
        dict set seen $name $where
        lappend corners $name
    }
    if {[llength $corners] == 0} {
        error "$path holds no \[\[corner\]\] entry"
    }
    return $corners
}

proc trimplot::lsb {path} {
    return [dict get [cusvern::spec::read $path] lsb_ps]
}

# corner -> skew points, from the folder of each corner under runs
proc trimplot::curves {runs corners} {
    set curves {}
    foreach corner $corners {
        lappend curves $corner [skew [read_table [file join $runs $corner trim_steps.csv]]]
    }
    return $curves
}

proc trimplot::write_csv {path curves} {
    set channel [open $path w]
    puts $channel corner,code,skew_ps
    foreach {corner points} $curves {
        foreach {code skew} $points {
            puts $channel "$corner,$code,[format %.9g $skew]"
        }
    }
    close $channel
}

proc trimplot::plot {csv base lsb} {
    variable colours
    set program [cusvern::plot::find_gnuplot $csv]
    set rows [cusvern::plot::read_table $csv {corner name code integer skew_ps number}]
    set corners [cusvern::plot::corners $rows]

    # points of each corner
    set points {}
    set seen {}
    foreach row $rows {
        dict with row {
            if {[dict exists $seen $corner $code]} {
                error "$where: $corner at code $code repeats [dict get $seen $corner $code]"
            }
            dict set seen $corner $code $where
            dict lappend points $corner $code $skew_ps
        }
    }

    # data blocks and plot items
    set lines {}
    set items {}
    set codes {}
    set index 0
    foreach corner $corners {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        incr index
        set curve [lsort -integer -stride 2 -index 0 [dict get $points $corner]]
        set nearest [nearest_code $curve $lsb]
        set skew [dict get $curve $nearest]
        lappend lines "\$curve_$index << EOD"
        foreach {code skew_ps} $curve {
            lappend lines "$code [format %.9g $skew_ps]"
            lappend codes $code
        }
        lappend lines EOD "\$nearest_$index << EOD" "$nearest [format %.9g $skew] \"$nearest\"" EOD

        # the label goes on the side away from the LSB line, so that two
        # corners whose nearest codes sit either side of it stay readable
        set offset [expr {$skew < $lsb ? -1.3 : 1.3}]
        lappend items \
            "\$curve_$index using 1:2 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb '$colour' title [cusvern::plot::quoted "$corner, code $nearest"]" \
            "\$nearest_$index using 1:2:3 with labels point pt 6 ps 2.2 lw 2 lc rgb '$colour' textcolor rgb '$colour' offset 0,$offset notitle"
    }
    lappend items "[format %g $lsb] with lines dt 2 lw 1.5 lc rgb 'black' title [cusvern::plot::quoted "LSB [format %g $lsb] ps"]"
    lappend lines ""
    set low [expr {[tcl::mathfunc::min {*}$codes] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$codes] + 0.5}]

    lappend lines {*}[cusvern::plot::terminal_lines $program $base 1000 640]
    lappend lines \
        "    set title 'Stage skew against trim code, code nearest the LSB ringed'" \
        "    set xlabel 'stage code (clock bank units above 0, data bank units below)'" \
        "    set ylabel 'clock minus data element delay (ps)'" \
        "    set grid" \
        "    set key outside right top title 'corner, nearest code'" \
        "    set xrange \[$low:$high\]" \
        "    set offsets 0, 0, graph 0.05, graph 0.05" \
        "    plot [join $items ", \\\n         "]" \
        "    set output" \
        "\}"

    return [cusvern::plot::render $program $csv $base $lines]
}

proc trimplot::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh benches/trim_plot.tcl BASE SPEC LIMITS RUNS"
    }
    lassign $arguments base spec limits runs

    # a plot of an earlier run must not outlive a failed one
    file delete $base.csv $base.gp $base.png $base.svg

    set lsb [lsb $spec]
    set curves [curves $runs [limit_corners $limits]]

    set report {}
    foreach {corner points} $curves {
        lappend report "$corner: code [nearest_code $points $lsb] gives the skew nearest [format %g $lsb] ps"
    }
    write_csv $base.csv $curves
    plot $base.csv $base $lsb
    foreach extension {csv gp png svg} {
        lappend report "wrote $base.$extension"
    }
    return $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trimplot::main $::argv} report]} {
        puts stderr "Error: trim plot: $report"
        exit 1
    }
    puts [join $report \n]
}
