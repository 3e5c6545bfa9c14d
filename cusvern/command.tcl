namespace eval cusvern {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: cusvern.tcl size SPEC \[--check\] \[--workers N\] \[--out FOLDER\]"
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
        "" {
            usage_error "no command given"
        }
        default {
            usage_error "unknown command '$command'"
        }
    }
}

proc cusvern::size {args} {
    variable root
    set check 0
    set workers 0
    set out ""
    set spec_path ""
    while {[llength $args] > 0} {
        set args [lassign $args word]
        switch -- $word {
            --check {
                set check 1
            }
            --workers {
                set args [lassign $args workers]
                if {![string is integer -strict $workers] || $workers < 1} {
                    usage_error "--workers takes a count of at least 1, not '$workers'"
                }
            }
            --out {
                set args [lassign $args out]
                if {$out eq ""} {
                    usage_error "--out takes a folder"
                }
            }
            default {
                if {[string match -* $word] || $spec_path ne ""} {
                    usage_error "unexpected argument '$word'"
                }
                set spec_path $word
            }
        }
    }
    if {$spec_path eq ""} {
        usage_error "no spec file given"
    }

    set spec [cusvern::spec::read $spec_path]
    set corners [cusvern::spec::corners $spec]
    set name [file rootname [file tail $spec_path]]
    puts "$spec_path: [llength $corners] corners, [dict get $spec samples] samples at each, seeds [dict get $spec seed] to [expr {[dict get $spec seed] + [dict get $spec samples] - 1}]"
    puts [cusvern::spec::corner_table $corners]
    if {$check} {
        return
    }

    set netlists [list [file join $root build netlist tdc_stage.spice] [file join $root build netlist tdc_latch.spice]]
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            return -code error -errorcode {CUSVERN SIZE} "no netlist at $netlist: run make netlist first"
        }
    }
    set sizes [cusvern::sizing::read [file join $root sizing tdc16.tcl] {unit_w unit_l}]
    set drawn [list [dict get $sizes unit_w] [dict get $sizes unit_l]]
    set candidates [cusvern::characterise::candidates {*}$drawn]
    if {$out eq ""} {
        set out [file join $root build size $name]
    }
    file mkdir $out
    set began [clock milliseconds]

    puts "\ndelay fits and direct unit steps at [llength $corners] corners"
    lassign [cusvern::characterise::corners $corners $netlists [dict get $spec kit] $candidates $drawn $out $workers] fits corner_transients
    puts [cusvern::characterise::fit_table $fits]
    cusvern::characterise::write_csv [file join $out fits.csv] [dict values $fits]

    # a bent fit voids every step, so stop before the samples
    set problems [cusvern::characterise::flagged $fits]
    if {[llength $problems] > 0} {
        return -code error -errorcode {CUSVERN SIZE} "flagged fits:\n  [join $problems "\n  "]"
    }

    set total [expr {[llength $corners] * [dict get $spec samples]}]
    puts "\nstage bench at $total corner samples"
    lassign [cusvern::characterise::samples $spec $corners $fits $netlists $candidates $out $workers] rows sample_transients
    set table [file join $out characterisation.csv]
    cusvern::characterise::write_csv $table $rows

    set slow [dict get [cusvern::fit::greatest [dict values $fits] clock_rise_ps] corner]
    set fast [dict get [cusvern::fit::least [dict values $fits] clock_rise_ps] corner]
    set shown [lsort -unique [list [dict get [lindex $corners 0] name] $slow $fast]]
    puts "\nstep of one unit through the fit (ps), at the nominal corner and the slowest and fastest"
    puts [cusvern::characterise::step_table $fits $shown $candidates]

    set summary [cusvern::characterise::summary $rows $corners $drawn]
    cusvern::characterise::write_csv [file join $out summary.csv] $summary
    puts "\ncode width of the stage at the latch decisions, code 0, over the samples"
    puts [cusvern::characterise::summary_table $summary]

    puts "\nwrote $table, [file join $out fits.csv] and [file join $out summary.csv]"
    puts "stage-bench transients: $sample_transients at the samples, $corner_transients in the corner fits"
    puts [format "wall time: %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
}
