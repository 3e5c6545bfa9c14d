# usage: tclsh benches/recovery_pause.tcl SPEC SIZING CORNER FOLDER
#
# The second simulation behind the recovery rule of the sizing tool. The
# tool's line deck takes the conversion that starts from the operating point
# as the conversion after a pause. This deck runs, on the same circuit with
# every stage at +N, one conversion from the operating point and another
# 1 us after the first has ended, in one transient, and prints both code
# widths at the crossings beside the line deck's. Without a bound of its own
# ngspice holds every step to the print step, which over 1 us is half a
# million steps, so the step may grow to 1 ns, and a source that nothing
# reads sets a time point every 2 ps over the 700 ps after each START edge.
# The target fails when the two conversions of this deck, or its first and
# the line deck's, differ by more than tolerance_ps.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] cusvern]
package require cusvern

namespace eval pause {
    variable pause_ps 1000000
    variable high_ps 4980
    variable grid_ps 2
    variable grid_span_ps 700
    variable max_step_ps 1000
    variable tolerance_ps 0.1
}

proc pause::deck {corner netlists kit} {
    variable pause_ps
    variable high_ps
    variable grid_ps
    variable grid_span_ps
    variable max_step_ps
    set start_ps $cusvern::bench::start_ps
    set edge_ps $cusvern::bench::edge_ps
    set ports [cusvern::bench::ports [lindex $netlists 0] tdc_stage]
    set size [cusvern::bench::bank_size $ports]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set period_ps [expr {$high_ps + 2 * $edge_ps + $pause_ps}]
    set second_ps [expr {$start_ps + $period_ps}]

    lappend lines "* written by benches/recovery_pause.tcl: every stage at +$size at [dict get $corner name], a conversion from the operating point and one after a pause of $pause_ps ps, no mismatch"
    lappend lines [cusvern::bench::header $corner $netlists 0 0 $kit]
    lappend lines "" [cusvern::bench::circuit $ports own] ""
    set points {0 0}
    set level 0
    foreach begin [list $start_ps $second_ps] {
        for {set offset 0} {$offset <= $grid_span_ps} {incr offset $grid_ps} {
            lappend points [expr {$begin + $offset}]p $level
            set level [expr {1 - $level}]
        }
    }
    lappend lines "vgrid grid 0 pwl($points)" "rgrid grid 0 1k" ""
    lappend lines ".control"
    lappend lines {*}[cusvern::bench::bank_lines clock 0 $size $vdd]
    foreach source {vstart vstop} {
        lappend lines "alter @$source\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${high_ps}p ${period_ps}p \]"
    }
    lappend lines "tran ${grid_ps}p [expr {$second_ps + $grid_span_ps}]p 0 ${max_step_ps}p"
    foreach line {clock data} {
        foreach conversion {1 2} {
            lappend lines "meas tran ${line}_$conversion trig v(${line}_in) val=$half rise=$conversion targ v(${line}_out) val=$half rise=$conversion > /dev/null"
        }
    }
    lappend lines "let width_first = (clock_1 - data_1)*1e12" "echo \"width_first_ps = \$&width_first\""
    lappend lines "let width_paused = (clock_2 - data_2)*1e12" "echo \"width_paused_ps = \$&width_paused\""
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc pause::main {arguments} {
    variable tolerance_ps
    if {[llength $arguments] != 4} {
        error "usage: tclsh benches/recovery_pause.tcl SPEC SIZING CORNER FOLDER"
    }
    lassign $arguments spec_path sizing name folder
    set spec [cusvern::spec::read $spec_path]
    set corner ""
    foreach item [cusvern::spec::derived_corners $spec] {
        if {[dict get $item name] eq $name} {
            set corner $item
        }
    }
    if {$corner eq ""} {
        error "$spec_path gives no corner $name"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set netlists [cusvern::flow::netlists $root $sizing [file join $folder netlist]]
    set kit [dict get $spec kit]
    set jobs [list [cusvern::runner::job [file join $folder line] [cusvern::bench::line_deck [dict get $spec stages] $corner $netlists $kit] $kit] \
        [cusvern::runner::job [file join $folder pause] [deck $corner $netlists $kit] $kit]]
    set manifest [file join $folder pause.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest 2 "recovery decks"
    set line [cusvern::runner::result [file join $folder line] [cusvern::bench::line_expected]]
    set pause [cusvern::runner::result [file join $folder pause] {width_first_ps width_paused_ps}]
    set figures [list "line deck, from the operating point" [dict get $line width_paused_ps_p] \
        "this deck, from the operating point" [dict get $pause width_first_ps] \
        "this deck, after the pause" [dict get $pause width_paused_ps]]
    puts "code width at the crossings with every stage at +N at $name (ps)"
    foreach {label value} $figures {
        puts [format "  %-38s %9.4f" $label $value]
    }
    set pause_change [expr {[dict get $pause width_paused_ps] - [dict get $pause width_first_ps]}]
    set deck_change [expr {[dict get $pause width_first_ps] - [dict get $line width_paused_ps_p]}]
    puts [format "after the pause less from the operating point %+.4f ps; this deck less the line deck %+.4f ps" $pause_change $deck_change]
    if {abs($pause_change) > $tolerance_ps || abs($deck_change) > $tolerance_ps} {
        error "the conversions differ by more than $tolerance_ps ps"
    }
}

if {[catch {pause::main $argv} message]} {
    puts stderr "recovery_pause: $message"
    exit 1
}
