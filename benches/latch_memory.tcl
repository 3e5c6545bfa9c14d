# usage: tclsh benches/latch_memory.tcl SPEC LIMITS STAGE_NETLIST LATCH_NETLIST FOLDER [CORNER ...]

source [file join [file dirname [file normalize [info script]]] latch_bench.tcl]

namespace eval memory {
    # source timing in ps: START and STOP stay high for width_ps, Q is read
    # read_ps after the START edge of its conversion, and the supply is
    # integrated from window_lead_ps before the first edge at the latch until
    # settle_ps after the later source has fallen. K rises about 250 ps after
    # START at slow and falls three trailing edges after it, about 1 ns.
    variable start_ps 300
    variable edge_ps 20
    variable width_ps 1500
    variable read_ps 800
    variable settle_ps 2500
    variable step_ps 1
    variable window_lead_ps 100

    # Without a bound of its own ngspice holds every step to the print step,
    # which over the 1 us pause costs a million steps. A source that nothing
    # reads sets a time point every grid_ps from the searched START edge
    # until Q is read, and another every window_grid_ps over the energy
    # window, and the step is free elsewhere. A grid of 4 ps put a threshold
    # within 0.02 ps of one at 2 ps, and the window grid an energy within
    # 0.2 fJ of a run bound to 5 ps throughout (runs/latch-memory.md).
    variable max_step_ps 20000
    variable grid_ps 4
    variable window_grid_ps 20

    # time from the later source fall of the leading conversion to the
    # START edge of the one searched
    variable gaps {run 1000 pause 1000000}

    # The leading conversion sits at one end of the search, so it decides 0
    # (STOP bracket_ps ahead) or 1 (STOP bracket_ps behind). The threshold is
    # bisected down to a cell of bracket_ps * 2^(1 - bisections).
    variable bracket_ps 200
    variable bisections 13

    # A decision near the threshold draws more than one far from it, so the
    # energy is also read with STOP one LSB of tdc16 either side of it, and
    # with START and STOP rising together at the source, as in the line runs
    # of the sizing. Only the latch at the transition of a conversion comes
    # closer.
    variable near_ps 10

    # limits of the specification, per decision with the capture stage
    variable memory_max_ps 0.5
    variable energy_max_fj 25
}

# The memory is searched at every corner of the limits file, as the rest of
# the latch bench is. The energy is read there and at each corner of the
# spec at a point that the limits file does not run. Returns the kit, the
# corners of the searches and those of the energy alone.
proc memory::corners {spec_path limits_path} {
    set spec [cusvern::spec::read $spec_path]
    lassign [latch::corners $limits_path] kit searched
    if {$kit ne [dict get $spec kit]} {
        error "[file tail $limits_path] names the kit $kit and [file tail $spec_path] [dict get $spec kit]"
    }
    set points [lmap corner $searched {point $corner}]
    set names [lmap corner $searched {dict get $corner name}]
    set energy {}
    foreach corner [cusvern::spec::corners $spec] {
        if {[point $corner] in $points} {
            continue
        }
        if {[dict get $corner name] in $names} {
            error "[file tail $limits_path] names a corner [dict get $corner name] at another point than the spec's"
        }
        lappend energy $corner
    }
    return [list $kit $searched $energy]
}

proc memory::point {corner} {
    return [list [dict get $corner process] [expr {double([dict get $corner vdd])}] [expr {double([dict get $corner temp])}]]
}

proc memory::searches {} {
    variable gaps
    set names {}
    foreach gap [dict keys $gaps] {
        foreach lead {0 1} {
            lappend names ${gap}_$lead
        }
    }
    return $names
}

# every figure that the log of one search must print
proc memory::expected {{ends_only 0}} {
    if {$ends_only} {
        return {energy_low_fj energy_high_fj energy_together_fj vdd transients}
    }
    return {threshold_ps source_threshold_ps energy_low_fj energy_high_fj energy_together_fj energy_below_fj energy_above_fj
        energy_balance_fj vdd transients}
}

# A pulse of the conversion width whose period outlasts the pause. ngspice
# prints a vector into a string with six digits, which 1 us into the
# transient is 10 ps, so the edge times reach alter as a vector.
proc memory::pulse {source delay} {
    variable edge_ps
    set lines [list "let edges = vector(7)" "let edges\[1\] = \$vdd_v" "let edges\[2\] = ${delay}_s"]
    lappend lines "let edges\[3\] = ${edge_ps}e-12" "let edges\[4\] = ${edge_ps}e-12" "let edges\[5\] = width_s" "let edges\[6\] = 100e-6"
    lappend lines "alter @$source\[pulse\] = edges"
    return $lines
}

# One transient: the leading conversion with STOP lead_delay ps behind
# START, then, a gap later, the searched one with STOP delay ps behind. It
# reads both decisions and the arrival of the data edge behind the clock edge
# at the latch's pins. A whole transient runs until the latch has been reset
# and settled, and gives its supply charge over the searched conversion,
# and a short one ends when Q has been read.
proc memory::transient {whole} {
    variable step_ps
    variable max_step_ps
    lappend lines {*}[latch::moment stop_lead "$memory::start_ps + lead_delay"]
    lappend lines {*}[latch::moment stop_test "begin_test + delay"]
    lappend lines {*}[pulse vstop1 stop_lead] {*}[pulse vstop2 stop_test]
    lappend lines "tran ${step_ps}p \$[expr {$whole ? "end_at" : "short_at"}] 0 ${max_step_ps}p" [latch::count]
    foreach name {lead test} {
        lappend lines "let q_$name = -1" "meas tran q_$name find v(q) at=\$read_${name}_at > /dev/null"
        lappend lines {*}[latch::abort "q_$name < -0.5" "Q of the $name conversion was not read"]
    }
    # a measure keeps seven digits, so the lag is measured, not two times
    lappend lines "let lag_s = 1" "meas tran lag_s trig v(clock) val=\$&half rise=2 targ v(data) val=\$&half rise=2 > /dev/null"
    lappend lines {*}[latch::abort "lag_s > 0.5" "the clock or the data node did not rise in the searched conversion"]
    lappend lines "let lag = lag_s*1e12"
    if {$whole} {
        lappend lines {*}[window]
        lappend lines "meas tran charge integ i(vlatch) from=\$window_begin_at to=\$end_at > /dev/null"
        lappend lines "let energy = -charge*\$vdd_v*1e15"
    }
    return $lines
}

# The energy window opens window_lead_ps before the first rising edge of the
# searched conversion at the latch's pins, C or D, and must end at least
# half of settle_ps after the last fall there, of C, D or K, so it holds the
# rising edges, the capture edge and the reset of the arbiter after K falls.
proc memory::window {} {
    variable settle_ps
    variable window_lead_ps
    foreach node {clock data clock_capture} pin {C D K} {
        foreach edge {rise fall} {
            lappend lines {*}[latch::measure ${pin}_${edge} "when v($node)=\$&half $edge=2"]
        }
    }
    lappend lines "let window_begin_s = C_rise" "if D_rise < window_begin_s" "  let window_begin_s = D_rise" "end"
    lappend lines "let window_begin_s = window_begin_s - ${window_lead_ps}e-12" "set window_begin_at = \"\$&window_begin_s\""
    foreach pin {C D K} {
        lappend lines {*}[latch::abort "${pin}_fall > end_s - [expr {$settle_ps / 2}]e-12" \
            "$pin falls less than [expr {$settle_ps / 2}] ps before the energy window ends"]
    }
    return $lines
}

# The deck of one search at one corner: a driver stage at code 0 gives the
# latch real line edges, a second stage loads both nodes as the next stage
# does, and two clock elements after it give K, clock node k+2.
proc memory::deck {corner search stage latch kit {ends_only 0}} {
    variable start_ps
    variable edge_ps
    variable width_ps
    variable read_ps
    variable settle_ps
    variable step_ps
    variable gaps
    variable bracket_ps
    variable bisections

    if {![regexp {^(\w+)_([01])$} $search -> gap lead] || ![dict exists $gaps $gap]} {
        error "no search $search"
    }
    set lead_delay [expr {$lead ? $bracket_ps : -$bracket_ps}]
    set lead_end [expr {$start_ps + 2 * $edge_ps + $width_ps + max(0, $lead_delay)}]
    set begin [expr {$lead_end + [dict get $gaps $gap]}]
    set end [expr {$begin + 2 * $edge_ps + $width_ps + $bracket_ps + $settle_ps}]

    set ports [cusvern::bench::ports $stage tdc_stage]
    set latch_ports [cusvern::bench::ports $latch tdc_latch]
    set vdd [dict get $corner vdd]
    lappend lines "latch memory bench: tdc_latch on a driver stage at [dict get $corner name], $gap after a leading decision of $lead"
    lappend lines [cusvern::bench::header $corner [list $stage $latch] 0 0 $kit]
    lappend lines "" "vsupply vdd 0 {supply}" "vlatch vdd_latch 0 {supply}"
    lappend lines "" "* the leading conversion and the searched one, in series"
    foreach line {start stop} {
        lappend lines "v${line}1 $line ${line}_2 pulse(0 0 ${start_ps}p ${edge_ps}p ${edge_ps}p 1n 100u)"
        lappend lines "v${line}2 ${line}_2 0 pulse(0 0 ${start_ps}p ${edge_ps}p ${edge_ps}p 1n 100u)"
    }
    lappend lines "" "* time points while a conversion is under way"
    foreach name {grid window} step [list $memory::grid_ps $memory::window_grid_ps] \
            from [list [expr {$begin - 2 * $edge_ps}] [expr {$begin - $bracket_ps - 2 * $edge_ps}]] \
            to [list [expr {$begin + $read_ps + 2 * $edge_ps}] $end] {
        set count [expr {int(ceil(($to - $from) / (3.0 * $step))) + 1}]
        lappend lines "v$name $name 0 pulse(0 1 ${from}p ${step}p ${step}p ${step}p [expr {3 * $step}]p $count)"
    }
    lappend lines "" "* enables at VDD, code 0"
    lappend lines [cusvern::bench::stage driver $ports {CI start CO clock DI stop DO data VDD vdd VSS 0} cusvern::bench::tied]
    lappend lines [cusvern::bench::stage load $ports {CI clock CO clock_next DI data DO data_next VDD vdd VSS 0} cusvern::bench::tied]
    lappend lines "" "* two clock elements for the capture node, data input at VSS"
    lappend lines [cusvern::bench::stage capture $ports \
        {CI clock_next CO clock_capture DI 0 DO data_capture VDD vdd VSS 0} cusvern::bench::tied]
    lappend lines [cusvern::bench::stage capture_next $ports \
        {CI clock_capture CO clock_capture_next DI 0 DO data_capture_next VDD vdd VSS 0} cusvern::bench::tied]
    lappend lines [latch::instance latch $latch_ports {C clock D data K clock_capture Q q VDD vdd_latch VSS 0}]

    lappend lines "" ".control" "set transients = 0" "set vdd_v = \"$vdd\"" "let half = [expr {$vdd / 2.0}]"
    lappend lines {*}[latch::moment width $width_ps]
    lappend lines {*}[latch::moment start $start_ps]
    lappend lines {*}[latch::moment read_lead "$start_ps + $read_ps"]
    lappend lines {*}[pulse vstart1 start]
    lappend lines "let lead_delay = $lead_delay"
    lappend lines {*}[latch::moment begin_test $begin]
    lappend lines {*}[latch::moment read_test "$begin + $read_ps"]
    lappend lines {*}[latch::moment end $end]
    # times reach a string with six digits, 10 ps 1 us into the transient
    lappend lines {*}[latch::moment short "$begin + $read_ps + 30"]
    lappend lines {*}[pulse vstart2 begin_test]
    set wrong_lead [latch::abort "q_lead [expr {$lead ? "<=" : ">"}] half" "the leading conversion did not decide $lead"]
    foreach side {low high} delay [list -$bracket_ps $bracket_ps] state {0 1} {
        lappend lines "let delay = $delay"
        lappend lines {*}[transient 1] {*}$wrong_lead
        lappend lines {*}[latch::abort "q_test [expr {$state ? "<=" : ">"}] half" \
            "Q reads [expr {!$state}] with STOP $delay ps behind START, the $side end of the search"]
        lappend lines "let energy_$side = energy" "let lag_$side = lag"
    }
    lappend lines "let delay = 0" {*}[transient 1] {*}$wrong_lead "let energy_together = energy"
    if {$ends_only} {
        foreach side {low high together} {
            lappend lines "echo \"energy_${side}_fj = \$&energy_$side\""
        }
        lappend lines "echo \"vdd = $vdd\"" "echo \"transients = \$transients\"" ".endc" "" ".end"
        return [latch::kept $lines]
    }
    lappend lines "let low = -$bracket_ps" "let high = $bracket_ps"
    lappend lines "repeat $bisections"
    lappend lines "  let delay = (low + high)/2"
    lappend lines {*}[latch::indent 1 [concat [transient 0] $wrong_lead]]
    lappend lines "  if q_test > half" "    let high = delay" "    let lag_high = lag" "  else" "    let low = delay" "    let lag_low = lag" "  end"
    lappend lines "end"
    lappend lines "let threshold = (lag_low + lag_high)/2" "let source_threshold = (low + high)/2"
    lappend lines "let delay = source_threshold" {*}[transient 1] "let energy_balance = energy"
    foreach side {below above} sign {- +} state {0 1} {
        lappend lines "let delay = source_threshold $sign $memory::near_ps" {*}[transient 1]
        lappend lines {*}[latch::abort "q_test [expr {$state ? "<=" : ">"}] half" \
            "Q reads [expr {!$state}] with STOP $memory::near_ps ps $side its threshold"]
        lappend lines "let energy_$side = energy"
    }
    lappend lines "echo \"threshold_ps = \$&threshold\"" "echo \"source_threshold_ps = \$&source_threshold\""
    foreach side {low high together below above balance} {
        lappend lines "echo \"energy_${side}_fj = \$&energy_$side\""
    }
    lappend lines "echo \"vdd = $vdd\"" "echo \"transients = \$transients\"" ".endc" "" ".end"
    return [latch::kept $lines]
}

# The figures of one corner from the results of its searches, a dict from
# search to figures: the four thresholds at the pins, their spread as the
# memory, the greatest draw of a decision far from and one LSB either side
# of the threshold, and the draw at balance, which is read but not held to
# the limit. Returns the figures and the failures.
proc memory::judge {results} {
    variable memory_max_ps
    variable energy_max_fj
    set figures [dict create]
    set thresholds {}
    set energy ""
    set together ""
    set balance ""
    foreach search [searches] {
        if {![dict exists $results $search]} {
            error "no result of the search $search"
        }
        set result [dict get $results $search]
        foreach name [expected] {
            if {![dict exists $result $name]} {
                error "the search $search gives no $name"
            }
            if {![regexp $cusvern::runner::number [dict get $result $name]]} {
                error "the search $search gives $name as [dict get $result $name]"
            }
        }
        dict set figures threshold_${search}_ps [dict get $result threshold_ps]
        lappend thresholds [dict get $result threshold_ps]
        foreach side {low high together below above} {
            set value [dict get $result energy_${side}_fj]
            if {$energy eq "" || $value > [lindex $energy 0]} {
                set energy [list $value "$search $side"]
            }
        }
        set value [dict get $result energy_together_fj]
        if {$together eq "" || $value > $together} {
            set together $value
        }
        set value [dict get $result energy_balance_fj]
        if {$balance eq "" || $value > [lindex $balance 0]} {
            set balance [list $value $search]
        }
    }
    set memory [expr {[tcl::mathfunc::max {*}$thresholds] - [tcl::mathfunc::min {*}$thresholds]}]
    dict set figures memory_ps $memory
    dict set figures energy_fj [lindex $energy 0]
    dict set figures energy_at [lindex $energy 1]
    dict set figures energy_together_fj $together
    dict set figures energy_balance_fj [lindex $balance 0]
    set failures {}
    if {!($memory <= $memory_max_ps)} {
        lappend failures [format "the threshold moves by %.3f ps between the searches, above %g ps" $memory $memory_max_ps]
    }
    if {!([lindex $energy 0] <= $energy_max_fj)} {
        lappend failures [format "a decision draws %.2f fJ (%s), above %g fJ" [lindex $energy 0] [lindex $energy 1] $energy_max_fj]
    }
    return [list $figures $failures]
}

# The greatest draw of a decision at a corner of the energy alone, from the
# results of run_0 and run_1 at the ends of the search.
proc memory::judge_energy {results} {
    variable energy_max_fj
    set energy ""
    set together ""
    foreach search {run_0 run_1} {
        if {![dict exists $results $search]} {
            error "no result of the search $search"
        }
        foreach side {low high together} {
            set name energy_${side}_fj
            if {![dict exists $results $search $name]} {
                error "the search $search gives no $name"
            }
            set value [dict get $results $search $name]
            if {![regexp $cusvern::runner::number $value]} {
                error "the search $search gives $name as $value"
            }
            if {$energy eq "" || $value > [lindex $energy 0]} {
                set energy [list $value "$search $side"]
            }
            if {$side eq "together" && ($together eq "" || $value > $together)} {
                set together $value
            }
        }
    }
    set failures {}
    if {!([lindex $energy 0] <= $energy_max_fj)} {
        lappend failures [format "a decision draws %.2f fJ (%s), above %g fJ" [lindex $energy 0] [lindex $energy 1] $energy_max_fj]
    }
    return [list [dict create energy_fj [lindex $energy 0] energy_at [lindex $energy 1] energy_together_fj $together] $failures]
}

proc memory::row {name figures} {
    set values [list $name]
    foreach search [searches] {
        lappend values [dict get $figures threshold_${search}_ps]
    }
    lappend values [dict get $figures memory_ps] [dict get $figures energy_fj] [dict get $figures energy_at] \
        [dict get $figures energy_together_fj] [dict get $figures energy_balance_fj]
    return [format "%-9s %8.3f %8.3f %8.3f %8.3f %7.3f %7.2f %-13s %8.2f %8.2f" {*}$values]
}

# Every search of every corner in a folder of its own, then the figures of
# each corner. Returns the exit status.
proc memory::main {arguments} {
    if {[llength $arguments] < 5} {
        puts stderr "usage: tclsh benches/latch_memory.tcl SPEC LIMITS STAGE_NETLIST LATCH_NETLIST FOLDER \[CORNER ...\]"
        return 1
    }
    set chosen [lassign $arguments spec limits stage latch folder]
    if {[catch {
        lassign [corners $spec $limits] kit searched energy
        if {[llength $chosen] > 0} {
            set known [lmap corner [concat $searched $energy] {dict get $corner name}]
            foreach name $chosen {
                if {$name ni $known} {
                    error "no corner $name, only [join $known {, }]"
                }
            }
            set searched [lmap corner $searched {expr {[dict get $corner name] in $chosen ? $corner : [continue]}}]
            set energy [lmap corner $energy {expr {[dict get $corner name] in $chosen ? $corner : [continue]}}]
        }
        set jobs {}
        foreach corner $searched {
            foreach search [searches] {
                set deck [deck $corner $search [file normalize $stage] [file normalize $latch] $kit]
                lappend jobs [cusvern::runner::job [file join $folder [dict get $corner name] $search] $deck $kit]
            }
        }
        foreach corner $energy {
            foreach search {run_0 run_1} {
                set deck [deck $corner $search [file normalize $stage] [file normalize $latch] $kit 1]
                lappend jobs [cusvern::runner::job [file join $folder [dict get $corner name] $search] $deck $kit]
            }
        }
        file mkdir $folder
        cusvern::runner::write_manifest [file join $folder manifest] $jobs
        cusvern::runner::pool [file join $folder manifest] 0 "latch memory searches"
    } message]} {
        puts "Error: latch memory bench: $message"
        return 1
    }

    set errors {}
    puts "threshold at the pins after a leading decision of 0 or 1, 1 ns or 1 us before"
    puts [format "%-9s %8s %8s %8s %8s %7s %7s %-13s %8s %8s" corner run_0 run_1 pause_0 pause_1 memory energy at together balance]
    puts [format "%-9s %8s %8s %8s %8s %7s %7s %-13s %8s %8s" "" ps ps ps ps ps fJ "" fJ fJ]
    foreach corner $searched {
        set name [dict get $corner name]
        if {[catch {
            set results [dict create]
            foreach search [searches] {
                dict set results $search [cusvern::runner::result [file join $folder $name $search] [expected]]
            }
            lassign [judge $results] figures failures
        } message]} {
            lappend errors "Error: latch memory bench: $name: $message"
            continue
        }
        puts [row $name $figures]
        foreach failure $failures {
            lappend errors "Error: latch memory bench: $name: $failure"
        }
    }
    puts "greatest draw of a decision $memory::bracket_ps ps either side of START and with STOP beside it, at the spec's other corners"
    foreach corner $energy {
        set name [dict get $corner name]
        if {[catch {
            set results [dict create]
            foreach search {run_0 run_1} {
                dict set results $search [cusvern::runner::result [file join $folder $name $search] [expected 1]]
            }
            lassign [judge_energy $results] figures failures
        } message]} {
            lappend errors "Error: latch memory bench: $name: $message"
            continue
        }
        puts [format "%-9s %7.2f fJ (%s), %.2f fJ together" $name [dict get $figures energy_fj] [dict get $figures energy_at] \
            [dict get $figures energy_together_fj]]
        foreach failure $failures {
            lappend errors "Error: latch memory bench: $name: $failure"
        }
    }
    foreach line $errors {
        puts $line
    }
    if {[llength $errors] > 0} {
        return 1
    }
    puts "latch memory bench: the threshold holds within $memory::memory_max_ps ps at [llength $searched] corners and a decision draws at most $memory::energy_max_fj fJ at [expr {[llength $searched] + [llength $energy]}]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [memory::main $::argv]
}
