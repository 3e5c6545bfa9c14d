namespace eval cusvern::bench {
    # edges and timing of the START and STOP sources, in ps
    variable start_ps 100
    variable edge_ps 20

    # bisection of a latch threshold around its crossing prediction, in ps
    variable bracket_ps 16
    variable bisections 8
    variable wide_bisections 12
    variable attempts 4

    # ngspice time steps in ps. The converted edges of skewed elements take
    # 30 to 100 ps, and at 5 ps the delay added by one unit read up to 0.07 ps
    # off the 0.5 ps run, so the fits and the direct steps run at 1 ps and
    # the rest at 2 ps (runs/unit.md).
    variable step_ps 2
    variable fine_step_ps 1

    # Loads of the delay fit, as fractions of the stage's own bank. On the
    # inner node the step of a unit falls by up to a tenth along a bank of 16
    # (runs/unit.md), and over the whole bank the line left up to 0.15 ps at
    # a point, so the fit spans the first half, where the first codes lie.
    variable load_fractions {0 0.125 0.25 0.375 0.5}

    # inner nodes of the stage under test, which carry the banks
    variable inner {clock xdut.cm data xdut.dm}

    # START falls 1 ns after it rises, and the trailing edge of a skewed
    # element at ss_cold takes up to 500 ps a stage at code 0
    variable unit_stop_ps 3000

    # The converter takes one conversion every period_ps, with START and STOP
    # low for low_ps at its input (DR-28). Each element shortens the low time
    # by its trailing-edge delay less its converted-edge delay, and the line
    # deck gives the driver the low time that reaches the last stage but one,
    # held at two elements' shortening plus low_floor_ps so that the deck
    # still runs where a line does not restore. The latch bench showed no
    # memory after a gap of latch_reset_ps at the pins of the sense-amplifier
    # latch (runs/latch-memory.md), and the rule keeps that gap for the
    # arbiter latch.
    variable period_ps 10000
    variable low_ps 5000
    variable low_floor_ps 200
    variable latch_reset_ps 1000

    # the narrowest STOP pulse that the pulse row of the specification asks
    # to survive, as a width at mid-supply
    variable pulse_ps 40
}

proc cusvern::bench::fail {message} {
    return -code error -errorcode {CUSVERN BENCH} $message
}

# The port names of a subcircuit in an xschem netlist, in order.
proc cusvern::bench::ports {netlist cell} {
    if {![file isfile $netlist]} {
        fail "no netlist at $netlist: run make netlist first"
    }
    set file [open $netlist]
    set text [::read $file]
    close $file
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    fail "$netlist holds no subcircuit $cell"
}

# An instance line of tdc_stage. Enables go to the nets that the bank
# command names, TC[i] to [clock i] and TD[i] to [data i].
proc cusvern::bench::stage {name ports nets bank} {
    set line "x$name"
    foreach port $ports {
        if {[regexp {^(TC|TD)\[([0-9]+)\]$} $port -> bus index]} {
            append line " " [{*}$bank [expr {$bus eq "TC" ? "clock" : "data"}] $index]
        } elseif {[dict exists $nets $port]} {
            append line " " [dict get $nets $port]
        } else {
            fail "tdc_stage has a port $port that the stage bench does not know"
        }
    }
    return "$line tdc_stage"
}

proc cusvern::bench::tied {line index} {
    return vdd
}

proc cusvern::bench::own {line index} {
    return [expr {$line eq "clock" ? "tc$index" : "td$index"}]
}

proc cusvern::bench::bank_size {ports} {
    return [llength [lsearch -all -regexp $ports {^TC\[[0-9]+\]$}]]
}

# a candidate's name in figures, width and length in nm
proc cusvern::bench::tag {candidate} {
    lassign $candidate width length
    return [format "w%d_l%d" [expr {round($width * 1000)}] [expr {round($length * 1000)}]]
}

proc cusvern::bench::header {corner netlists mismatch seed kit} {
    dict with corner {}
    set models [file join [cusvern::runner::kit_dir $kit] models cornerMOSlv.lib]
    set section mos_$process[expr {$mismatch ? "_mismatch" : ""}]
    lappend lines ".lib $models $section"
    if {$mismatch} {
        lappend lines ".option seed=$seed"
    }
    # the supply parameter must not share the name of the supply net, because
    # ngspice reads a net of a long subcircuit line as that parameter
    lappend lines ".temp $temp" ".param supply=$vdd"
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    return [join $lines \n]
}

# Driver, stage under test and load, as in the converter, with the latch of
# the stage before, of this stage and of the next. Each latch takes its grant
# on clock node k+2, so two more clock elements follow the load: stages with
# the data input at VSS and every enable at VDD, as the converter's two extra
# clock elements after its last stage. The clock node of the stage under
# test also clocks the capture of latch k-2, whose inputs are the sources. The banks of the driver and the load
# are tied off at code 0, or, with around set to own, share the enable lines
# of the stage under test, as every stage of a line does when all hold one
# code. The kit draws mismatch in netlist order, so the latches and the stage
# under test come first and their draws for a seed do not move when the bank
# count changes. The stage under test, its latch and the two extra clock
# elements have supplies of their own for the energy.
proc cusvern::bench::circuit {ports {around tied}} {
    variable start_ps
    variable edge_ps
    set size [bank_size $ports]

    lappend lines "vsupply vdd 0 {supply}"
    lappend lines "vsupply_dut vdd_dut 0 {supply}"
    lappend lines "vsupply_latch vdd_latch 0 {supply}"
    lappend lines "vsupply_capture vdd_capture 0 {supply}"
    lappend lines "vstart start 0 pulse(0 {supply} ${start_ps}p ${edge_ps}p ${edge_ps}p 1n 10n)"
    lappend lines "vstop stop 0 pulse(0 {supply} ${start_ps}p ${edge_ps}p ${edge_ps}p 1n 10n)"
    lappend lines ""
    lappend lines "xlatch_prev clock_in data_in clock_next q_prev vdd 0 tdc_latch"
    lappend lines "xlatch clock_out data_out clock_capture q vdd_latch 0 tdc_latch"
    lappend lines "xlatch_next clock_next data_next clock_capture_next q_next vdd 0 tdc_latch"
    lappend lines [stage dut $ports {CI clock_in CO clock_out DI data_in DO data_out VDD vdd_dut VSS 0} own]
    lappend lines [stage driver $ports {CI start CO clock_in DI stop DO data_in VDD vdd VSS 0} $around]
    lappend lines [stage load $ports {CI clock_out CO clock_next DI data_out DO data_next VDD vdd VSS 0} $around]
    lappend lines [stage capture $ports {CI clock_next CO clock_capture DI 0 DO data_capture VDD vdd_capture VSS 0} tied]
    lappend lines [stage capture_next $ports {CI clock_capture CO clock_capture_next DI 0 DO data_capture_next VDD vdd_capture VSS 0} tied]
    lappend lines "xlatch_before start stop clock_out q_before vdd 0 tdc_latch"
    lappend lines ""

    # a unit is enabled with its line at VSS, so code 0 has every line at VDD
    for {set index 0} {$index < $size} {incr index} {
        lappend lines "vtc$index tc$index 0 {supply}"
    }
    for {set index 0} {$index < $size} {incr index} {
        lappend lines "vtd$index td$index 0 {supply}"
    }
    return [join $lines \n]
}

# Candidate units hang on copies of the two inner nodes, so they do not load
# the stage. Each is drawn twice, enabled and disabled, with an ammeter on
# its gate.
proc cusvern::bench::candidates {candidates} {
    variable inner
    set lines {}
    dict for {line node} $inner {
        lappend lines "eprobe_$line probe_$line 0 $node 0 1"
    }
    foreach candidate $candidates {
        lassign $candidate width length
        set tag [tag $candidate]
        foreach line {clock data} {
            foreach {state level} {on 0 off {{supply}}} {
                set name ${line}_${state}_$tag
                lappend lines "vgate_$name probe_$line gate_$name 0"
                lappend lines "xunit_$name enable_$name gate_$name enable_$name 0 sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1"
                lappend lines "venable_$name enable_$name 0 $level"
            }
        }
    }
    return [join $lines \n]
}

# Control lines that measure the crossings of the last transient and print
# the element delays in ps, with the given suffix on every name.
proc cusvern::bench::crossings {half suffix {falls 1}} {
    set edges {rise}
    if {$falls} {
        lappend edges fall
    }
    foreach edge $edges {
        foreach node {clock_in clock_out data_in data_out} {
            lappend lines "meas tran t_${node}_$edge when v($node)=$half $edge=1 > /dev/null"
        }
    }
    foreach line {clock data} {
        foreach edge $edges {
            set name ${line}_${edge}_ps$suffix
            lappend lines "let $name = (t_${line}_out_$edge - t_${line}_in_$edge)*1e12"
            lappend lines "echo \"$name = \$&$name\""
        }
    }
    return [join $lines \n]
}

proc cusvern::bench::count {} {
    return "let counted = \$transients + 1\nset transients = \"\$&counted\""
}

# The charge is summed from before the START edge, so that all the charge a
# unit draws on the edge counts, however early its node starts to move. The
# inner node falls on the converted edge, so the charge leaves the gate.
proc cusvern::bench::ceq_lines {candidates half suffix} {
    variable start_ps
    foreach candidate $candidates {
        set tag [tag $candidate]
        foreach line {clock data} {
            foreach state {on off} {
                lappend lines "meas tran q_${line}_${state}_$tag integ i(vgate_${line}_${state}_$tag) from=[expr {$start_ps / 2}]p to=t_${line}_out_rise > /dev/null"
            }
            set name ceq_${line}_${tag}_ff$suffix
            lappend lines "let $name = (q_${line}_off_$tag - q_${line}_on_$tag)/$half*1e15"
            lappend lines "echo \"$name = \$&$name\""
        }
    }
    return [join $lines \n]
}

proc cusvern::bench::expected_ceq {candidates {suffix ""}} {
    set names {}
    foreach candidate $candidates {
        foreach line {clock data} {
            lappend names ceq_${line}_[tag $candidate]_ff$suffix
        }
    }
    return $names
}

# Per corner, without mismatch: the rising delay of both elements against a
# load of enabled units of the stage's own banks, the falling delays and the
# candidate charges with every unit disabled. Units and not ideal capacitors
# load the fit, because a unit draws its charge between its threshold and
# mid-supply, and on the data element a fit with ideal capacitors predicted
# the step of one unit 19 % short of the direct simulation at tt.
proc cusvern::bench::fit_deck {corner netlists kit candidates} {
    variable load_fractions
    variable fine_step_ps
    variable unit_stop_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set size [bank_size $ports]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]


    lappend lines "* cusvern stage bench: delay against load at [dict get $corner name], no mismatch"
    lappend lines [header $corner $netlists 0 0 $kit]
    lappend lines "" [circuit $ports] ""
    lappend lines [candidates $candidates] ""
    lappend lines ".control" "set transients = 0"
    set index 0
    foreach fraction $load_fractions {
        set units [expr {round($fraction * $size)}]
        for {set unit 0} {$unit < $size} {incr unit} {
            set level [expr {$unit < $units ? 0 : $vdd}]
            lappend lines "alter vtc$unit dc = $level" "alter vtd$unit dc = $level"
        }
        lappend lines "tran ${fine_step_ps}p ${unit_stop_ps}p" [count]
        lappend lines "echo \"units_$index = $units\""
        lappend lines [crossings $half _$index [expr {$index == 0}]]
        if {$index == 0} {
            lappend lines [ceq_lines $candidates $half ""]
        }
        incr index
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::fit_expected {candidates} {
    variable load_fractions
    set names {transients clock_fall_ps_0 data_fall_ps_0}
    for {set index 0} {$index < [llength $load_fractions]} {incr index} {
        lappend names units_$index clock_rise_ps_$index data_rise_ps_$index
    }
    return [concat $names [expected_ceq $candidates]]
}

# Per corner, without mismatch: one candidate unit on each inner node of the
# stage under test, beside its own bank, with an enable line of its own. The
# transients give both edges with both candidates disabled (_a), with the
# clock candidate enabled (_b) and with the data candidate enabled (_c).
# Without a candidate the deck has no unit added and one transient (_base),
# so a disabled candidate is compared with no unit drawn.
proc cusvern::bench::unit_deck {corner netlists kit candidate} {
    variable fine_step_ps
    variable unit_stop_ps
    variable inner
    set ports [ports [lindex $netlists 0] tdc_stage]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]

    if {$candidate eq ""} {
        lappend lines "* cusvern stage bench: no unit added at [dict get $corner name], no mismatch"
    } else {
        lappend lines "* cusvern stage bench: one [join $candidate " x "] um unit added on each inner node at [dict get $corner name], no mismatch"
    }
    lappend lines [header $corner $netlists 0 0 $kit]
    lappend lines "" [circuit $ports] ""
    if {$candidate eq ""} {
        set runs {_base {}}
    } else {
        lassign $candidate width length
        dict for {line node} $inner {
            lappend lines "xadded_$line added_$line $node added_$line 0 sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1"
            lappend lines "vadded_$line added_$line 0 {supply}"
        }
        lappend lines ""
        set runs [list _a [list $vdd $vdd] _b [list 0 $vdd] _c [list $vdd 0]]
    }
    lappend lines ".control" "set transients = 0"
    foreach {suffix levels} $runs {
        foreach line {clock data} level $levels {
            if {$level ne ""} {
                lappend lines "alter vadded_$line dc = $level"
            }
        }
        lappend lines "tran ${fine_step_ps}p ${unit_stop_ps}p" [count]
        lappend lines [crossings $half $suffix]
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::unit_expected {candidate} {
    set names transients
    foreach suffix [expr {$candidate eq "" ? {_base} : {_a _b _c}}] {
        foreach line {clock data} {
            foreach edge {rise fall} {
                lappend names ${line}_${edge}_ps$suffix
            }
        }
    }
    return $names
}

# Per corner, without mismatch: the delay that the first unit of each bank
# adds when its line is driven low, simulated directly.
proc cusvern::bench::direct_deck {corner netlists kit} {
    variable fine_step_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set half [expr {[dict get $corner vdd] / 2.0}]

    lappend lines "* cusvern stage bench: one unit enabled directly at [dict get $corner name], no mismatch"
    lappend lines [header $corner $netlists 0 0 $kit]
    lappend lines "" [circuit $ports] ""
    lappend lines ".control" "set transients = 0"
    set vdd [dict get $corner vdd]
    foreach {suffix clock data} [list _code0 $vdd $vdd _tc0 0 $vdd _td0 $vdd 0] {
        lappend lines "alter vtc0 dc = $clock" "alter vtd0 dc = $data"
        lappend lines "tran ${fine_step_ps}p 2600p" [count]
        lappend lines [crossings $half $suffix 0]
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::direct_expected {} {
    set names transients
    foreach suffix {_code0 _tc0 _td0} {
        lappend names clock_rise_ps$suffix data_rise_ps$suffix
    }
    return $names
}

proc cusvern::bench::indent {depth lines} {
    lmap line $lines {string cat [string repeat "  " $depth] $line}
}

# Bisects the STOP delay at which one latch changes its decision. Q is read
# against mid-supply at a fixed time after its clock node rose, and a read at
# balance counts either way. A side of the bracket that the bisection never
# saw is simulated once. Where the threshold lies beyond it, the bracket moves
# by its own width that way and the bisection starts again, a bounded number
# of times, because a sample's threshold can lie past the first bracket at
# the slow corners.
proc cusvern::bench::bisection {latch clock_node predict_ps read_after_ps stop_ps half vdd width_ps {bracket_ps ""} {bisections ""}} {
    variable start_ps
    variable edge_ps
    variable attempts
    variable step_ps
    if {$bracket_ps eq ""} { set bracket_ps $cusvern::bench::bracket_ps }
    if {$bisections eq ""} { set bisections $cusvern::bench::bisections }
    set span [expr {2 * $bracket_ps}]

    set decide [list \
        "let start_at = ($start_ps + \$middle)*1e-12" \
        "set delay = \"\$&start_at\"" \
        "alter @vstop\[pulse\] = \[ 0 $vdd \$delay ${edge_ps}p ${edge_ps}p ${width_ps}p 10n \]" \
        "tran ${step_ps}p \$stop_at" \
        [count] \
        "meas tran decision find v($latch) at=\$read_at > /dev/null"]
    lappend lines "* threshold of $latch"
    lappend lines "let read_time = ($clock_node + $read_after_ps)*1e-12" "set read_at = \"\$&read_time\""
    lappend lines "let stop_time = ($clock_node + $stop_ps)*1e-12" "set stop_at = \"\$&stop_time\""
    lappend lines "let low_ps = $predict_ps - $bracket_ps" "set low = \"\$&low_ps\""
    lappend lines "let high_ps = $predict_ps + $bracket_ps" "set high = \"\$&high_ps\""
    lappend lines "set found = 0"
    lappend lines "repeat $attempts" "  if \$found = 0"
    lappend lines "    set seen_low = 0" "    set seen_high = 0" "    repeat $bisections"
    lappend lines "      let middle_ps = (\$low + \$high)/2" "      set middle = \"\$&middle_ps\""
    lappend lines {*}[indent 3 $decide]
    lappend lines "      if decision > $half" "        set high = \$middle" "        set seen_high = 1"
    lappend lines "      else" "        set low = \$middle" "        set seen_low = 1" "      end" "    end"
    lappend lines "    set found = 1"
    lappend lines "    if \$seen_low = 0" "      set middle = \$low"
    lappend lines {*}[indent 3 $decide]
    lappend lines "      if decision > $half" "        set found = 0" "        set high = \$low"
    lappend lines "        let moved = \$low - $span" "        set low = \"\$&moved\"" "      end" "    end"
    lappend lines "    if \$seen_high = 0" "      set middle = \$high"
    lappend lines {*}[indent 3 $decide]
    lappend lines "      if decision <= $half" "        set found = 0" "        set low = \$high"
    lappend lines "        let moved = \$high + $span" "        set high = \"\$&moved\"" "      end" "    end"
    lappend lines "  end" "end"
    lappend lines "if \$found = 0"
    lappend lines "  echo \"Error: $latch threshold lies more than [expr {$bracket_ps + ($attempts - 1) * $span}] ps from its crossing prediction\""
    lappend lines "  quit 1" "end"
    lappend lines "let threshold_$latch = (\$low + \$high)/2"
    lappend lines "echo \"threshold_${latch}_ps = \$&threshold_$latch\""
    return [join $lines \n]
}

# Lines that set both banks to a code, from the code the lines hold now.
proc cusvern::bench::code_lines {from to vdd} {
    set lines {}
    for {set unit [expr {min($from, $to)}]} {$unit < max($from, $to)} {incr unit} {
        set level [expr {$unit < $to ? 0 : $vdd}]
        lappend lines "alter vtc$unit dc = $level" "alter vtd$unit dc = $level"
    }
    return $lines
}

# START width and transient length of a code sweep, from the nominal run of
# its corner: the falling edge passes the driver at code 0 and the stage
# under test at the code, whose trailing edge may take as long as with its
# whole bank enabled where the nominal run gives that.
proc cusvern::bench::sweep_times {nominal} {
    variable start_ps
    set delay [expr {max([dict get $nominal clock_rise_ps], [dict get $nominal data_rise_ps])}]
    set fall [expr {max([dict get $nominal clock_fall_ps], [dict get $nominal data_fall_ps])}]
    set fall_top $fall
    if {[dict exists $nominal clock_fall_ps_all]} {
        set fall_top [expr {max($fall, [dict get $nominal clock_fall_ps_all], [dict get $nominal data_fall_ps_all])}]
    }
    set width_ps [expr {round(3 * $delay)}]
    return [list $width_ps [expr {round($start_ps + $width_ps + $fall + 1.5 * $fall_top)}]]
}

# Per corner and sample, with the sample's own seed, or without mismatch for
# an empty seed: the element delays at code 0, the candidate charges, and the
# thresholds of the latch before and of this stage, whose difference is the
# stage's code width. Then, for every code given, both banks at that code
# and the delays of both edges of both elements.
proc cusvern::bench::sample_deck {corner netlists kit candidates seed nominal {codes {}}} {
    variable step_ps
    variable wide_bisections
    variable start_ps
    variable edge_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]

    # pulse width and read times scale with the corner's nominal delay
    set delay [expr {max([dict get $nominal clock_rise_ps], [dict get $nominal data_rise_ps])}]
    set width_ps [expr {round(14 * $delay)}]

    # The trailing edges of skewed elements are several times slower than
    # their converted edges, so a transient that reads the falling delays runs
    # on for the nominal fall of the driver and of the stage under test, and
    # a code sweep as sweep_times gives.
    set fall [expr {max([dict get $nominal clock_fall_ps], [dict get $nominal data_fall_ps])}]
    set cross_stop_ps [expr {round($start_ps + $width_ps + 2.5 * $fall)}]
    # Q changes only once clock node k+2 has risen, two element delays and
    # the capture's own delay after the latch's clock node (3.4 delays for a
    # 60 ps lead at ss_cold), and a bisection that read Q four delays after
    # the clock node failed at ss_cold and ff_hot. Q is read twelve delays
    # after the clock node rose, and START stays high until then. Near
    # balance the capture edge can find the grant unresolved. The foot is
    # then off, the arbiter's pmos pair resolves it slowly and Q follows
    # while node k+2 is high, so at ss_cold a read at 24 delays, after that
    # node fell, moved a threshold by up to 0.3 ps. At ff_hot the two agreed.
    set read_after_ps [expr {round(12 * $delay)}]
    set stop_ps [expr {$read_after_ps + 10}]

    if {$seed eq ""} {
        lappend lines "* cusvern stage bench: [dict get $corner name], no mismatch"
    } else {
        lappend lines "* cusvern stage bench: [dict get $corner name], mismatch seed $seed"
    }
    lappend lines [header $corner $netlists [expr {$seed ne ""}] $seed $kit]
    lappend lines "" [circuit $ports] ""
    if {[llength $candidates] > 0} {
        lappend lines [candidates $candidates] ""
    }
    lappend lines ".control" "set transients = 0"
    lappend lines "alter @vstart\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p 10n \]"
    lappend lines "alter @vstop\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p 10n \]"
    lappend lines "tran ${step_ps}p ${cross_stop_ps}p" [count]
    lappend lines [crossings $half ""]
    if {[llength $candidates] > 0} {
        lappend lines [ceq_lines $candidates $half ""]
    }

    # arrival of the STOP edge behind the START edge at each latch, from crossings
    lappend lines "let skew_in = (t_clock_in_rise - t_data_in_rise)*1e12"
    lappend lines "let skew_out = (t_clock_out_rise - t_data_out_rise)*1e12"
    lappend lines "let clock_in_ps = t_clock_in_rise*1e12" "let clock_out_ps = t_clock_out_rise*1e12"
    foreach name {skew_in skew_out clock_in_ps clock_out_ps} {
        lappend lines "set $name = \"\$&$name\""
    }
    lappend lines "echo \"skew_in_ps = \$skew_in\"" "echo \"skew_out_ps = \$skew_out\""
    # The first threshold is searched over a bracket of a nominal delay
    # either side of half a delay behind the crossing. The arbiter's
    # threshold lies near the crossing, within 1.4 ps without mismatch at
    # ss_cold and ff_hot on sizing/tdc16.tcl, so it sits half a delay inside
    # the bracket's early end, with room for the latch's offset spread. The
    # second lies one crossing skew difference from the first.
    set wide_ps [expr {round($delay)}]
    lappend lines "let predict_q_prev = \$skew_in + [expr {round($delay / 2)}]"
    lappend lines [bisection q_prev \$clock_in_ps predict_q_prev $read_after_ps $stop_ps $half $vdd $width_ps $wide_ps $wide_bisections]
    lappend lines "let predict_q = threshold_q_prev + \$skew_out - \$skew_in"
    lappend lines [bisection q \$clock_out_ps predict_q $read_after_ps $stop_ps $half $vdd $width_ps]

    # Code sweep, with a shorter pulse. The falling edge passes the driver at
    # code 0 and the stage under test at the code, and a crossing that the
    # transient missed fails its measure.
    if {[llength $codes] > 0} {
        lassign [sweep_times $nominal] sweep_width_ps sweep_stop_ps
        lappend lines "* code sweep"
        lappend lines "alter @vstart\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${sweep_width_ps}p 10n \]"
        lappend lines "alter @vstop\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${sweep_width_ps}p 10n \]"
        set held 0
        foreach code $codes {
            lappend lines {*}[code_lines $held $code $vdd]
            set held $code
            lappend lines "tran ${step_ps}p ${sweep_stop_ps}p" [count]
            lappend lines [crossings $half _c$code]
        }
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::sample_expected {candidates {codes {}}} {
    set names {transients skew_in_ps skew_out_ps threshold_q_prev_ps threshold_q_ps}
    foreach line {clock data} {
        foreach edge {rise fall} {
            lappend names ${line}_${edge}_ps
            foreach code $codes {
                lappend names ${line}_${edge}_ps_c$code
            }
        }
    }
    return [concat $names [expected_ceq $candidates]]
}

# START width and transient length of the nominal runs, whose delays are not
# known before they run. The converted edge is bounded by 200 ps and 8 ps a
# unit and gets three times that. The trailing edge of a skewed element is
# restored by its narrow devices, and the driver's fall and the stage's fall
# are each bounded by 600 ps and 12 ps a unit: the skewed elements of
# runs/unit.md took up to 500 ps at code 0 and 8 ps a unit at ss_cold. A
# crossing that the transient missed fails its measure.
proc cusvern::bench::edge_times {size} {
    variable start_ps
    set width_ps [expr {3 * (200 + 8 * $size)}]
    set fall_ps [expr {600 + 12 * $size}]
    return [list $width_ps [expr {$start_ps + $width_ps + 2 * $fall_ps}]]
}

# Per corner, without mismatch, on a sized stage: the element delays at code
# 0, and the energy that the stage under test and its latch draw over one
# rising and one falling edge, at code 0 and with every unit of both banks
# enabled.
proc cusvern::bench::energy_deck {corner netlists kit} {
    variable step_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set size [bank_size $ports]
    set vdd [dict get $corner vdd]
    lassign [nominal_head $corner $netlists $kit energy] lines stop_ps
    foreach {suffix code} [list "" 0 _all $size] {
        lappend lines {*}[code_lines 0 $code $vdd]
        lappend lines "tran ${step_ps}p ${stop_ps}p" [count]
        lappend lines [crossings [expr {$vdd / 2.0}] $suffix]
        lappend lines {*}[energy_lines $suffix $vdd $stop_ps]
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

# The lines of a nominal deck up to its first transient, with START and STOP
# as long as edge_times gives, and the stop time of its transients.
proc cusvern::bench::nominal_head {corner netlists kit what} {
    variable start_ps
    variable edge_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set vdd [dict get $corner vdd]
    lassign [edge_times [bank_size $ports]] width_ps stop_ps
    lappend lines "* cusvern stage bench: $what at [dict get $corner name], no mismatch"
    lappend lines [header $corner $netlists 0 0 $kit]
    lappend lines "" [circuit $ports] ""
    lappend lines ".control" "set transients = 0"
    foreach source {vstart vstop} {
        lappend lines "alter @$source\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p 100n \]"
    }
    return [list $lines $stop_ps]
}

# The energy that the stage under test and its latch, and with capture set
# the two extra clock elements, drew over the last transient, with the given
# suffix on every name.
proc cusvern::bench::energy_lines {suffix vdd stop_ps {capture 0}} {
    set parts {stage vsupply_dut latch vsupply_latch}
    if {$capture} {
        lappend parts capture vsupply_capture
    }
    foreach {name source} $parts {
        set figure energy_${name}_fj$suffix
        lappend lines "meas tran charge_$name integ i($source) from=0 to=${stop_ps}p > /dev/null"
        lappend lines "let $figure = -charge_$name*$vdd*1e15"
        lappend lines "echo \"$figure = \$&$figure\""
    }
    return $lines
}

proc cusvern::bench::energy_expected {} {
    set names transients
    foreach suffix {"" _all} {
        foreach line {clock data} {
            foreach edge {rise fall} {
                lappend names ${line}_${edge}_ps$suffix
            }
        }
        lappend names energy_stage_fj$suffix energy_latch_fj$suffix
    }
    return $names
}

# Lines that move one bank from one code to another, the other bank held.
proc cusvern::bench::bank_lines {line from to vdd} {
    set source [expr {$line eq "clock" ? "vtc" : "vtd"}]
    set lines {}
    for {set unit [expr {min($from, $to)}]} {$unit < max($from, $to)} {incr unit} {
        lappend lines "alter $source$unit dc = [expr {$unit < $to ? 0 : $vdd}]"
    }
    return $lines
}

# Per corner, without mismatch: each bank alone over every code, from code 0
# to +N on the clock bank and to -N on the data bank, with the rising and
# falling delays of both elements, and the energy of the stage under test and
# its latch over one rising and one falling edge at codes 0, +N and -N. Names
# carry _p for clock codes and _m for data codes.
proc cusvern::bench::bank_deck {corner netlists kit} {
    variable step_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set size [bank_size $ports]
    set vdd [dict get $corner vdd]
    lassign [nominal_head $corner $netlists $kit "each bank over every code"] lines stop_ps
    foreach {line sign} {clock p data m} {
        set held 0
        for {set code [expr {$line eq "clock" ? 0 : 1}]} {$code <= $size} {incr code} {
            lappend lines {*}[bank_lines $line $held $code $vdd]
            set held $code
            lappend lines "tran ${step_ps}p ${stop_ps}p" [count]
            lappend lines [crossings [expr {$vdd / 2.0}] _$sign$code]
            if {$code == 0 || $code == $size} {
                lappend lines {*}[energy_lines _$sign$code $vdd $stop_ps]
            }
        }
        lappend lines {*}[bank_lines $line $held 0 $vdd]
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::bank_expected {size} {
    set names transients
    foreach sign {p m} {
        for {set code [expr {$sign eq "p" ? 0 : 1}]} {$code <= $size} {incr code} {
            foreach line {clock data} {
                foreach edge {rise fall} {
                    lappend names ${line}_${edge}_ps_$sign$code
                }
            }
        }
        foreach code [list 0 $size] {
            if {$sign eq "m" && $code == 0} {
                continue
            }
            lappend names energy_stage_fj_$sign$code energy_latch_fj_$sign$code
        }
    }
    return $names
}

# Per corner, without mismatch: every stage at code +N (the clock banks, _p)
# and every stage at code -N (the data banks, _m), the driver, the stage
# under test and the load on the same enable lines. The first transient of a
# state gives the trailing-edge and converted-edge delays of the stage under
# test, and their difference, the time by which each element shortens the
# low time of its line. The second runs two conversions one period apart
# from the operating point, with the low time that reaches the input of the
# driver when it is stage stages - 1, so the stage under test is the last
# stage. Its first conversion follows a pause as long as any, because no node
# of the stage floats, and its second follows the last by the shortest low
# time of the line. The low time is held long enough for both conversions
# to reach the output of the stage under test, and the figures say where it
# was held. The stage's code width at the crossings, the clock element's
# rising delay less the data element's, is printed for both, with the low
# time of both output nodes, the latch's pins, before the second. The
# energy that the stage under test and its latch draw over the whole first
# cycle is the stage's share of one conversion in that state. The two extra
# clock elements draw from a supply of their own over the same cycle, which
# gives the converter's two extra clock elements after its last stage. They
# stay at code 0, every enable at VDD, in both states, because the
# converter's extra clock elements have no trim interface.
proc cusvern::bench::line_deck {stages corner netlists kit} {
    variable step_ps
    variable start_ps
    variable edge_ps
    variable period_ps
    variable low_ps
    variable low_floor_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set size [bank_size $ports]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    lassign [edge_times $size] width_ps stop_ps
    set second_ps [expr {$start_ps + $period_ps + $width_ps}]
    set before [expr {$stages - 2}]

    lappend lines "* cusvern stage bench: every stage at code +$size and at code -$size at [dict get $corner name], two conversions, no mismatch"
    lappend lines [header $corner $netlists 0 0 $kit]
    lappend lines "" [circuit $ports own] ""
    lappend lines ".control" "set transients = 0"
    foreach {line sign} {clock p data m} {
        lappend lines "* every stage at code [expr {$sign eq "p" ? "+" : "-"}]$size"
        lappend lines {*}[bank_lines $line 0 $size $vdd]
        foreach source {vstart vstop} {
            lappend lines "alter @$source\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p 100n \]"
        }
        lappend lines "tran ${step_ps}p ${stop_ps}p" [count]
        lappend lines [crossings $half _a$sign]
        foreach {name source} {clock vstart data vstop} {
            set low low_${name}_ps_$sign
            set shrink shrink_${name}_ps_$sign
            lappend lines "let $shrink = ${name}_fall_ps_a$sign - ${name}_rise_ps_a$sign"
            lappend lines "let $low = [expr {$low_ps - $edge_ps}] - $before*$shrink"
            lappend lines "echo \"$shrink = \$&$shrink\"" "echo \"$low = \$&$low\""
            # held so that both conversions reach the output of the stage under test
            lappend lines "let held = $low" "let least = 2*$shrink + $low_floor_ps"
            lappend lines "if held < least" "  let held = least" "end"
            lappend lines "let edges = vector(7)" "let edges\[1\] = $vdd" "let edges\[2\] = ${start_ps}e-12"
            lappend lines "let edges\[3\] = ${edge_ps}e-12" "let edges\[4\] = ${edge_ps}e-12"
            lappend lines "let edges\[5\] = ([expr {$period_ps - 2 * $edge_ps}] - held)*1e-12" "let edges\[6\] = ${period_ps}e-12"
            lappend lines "alter @$source\[pulse\] = edges"
        }
        lappend lines "tran ${step_ps}p ${second_ps}p" [count]
        foreach name {clock data} {
            foreach conversion {1 2} {
                lappend lines "meas tran ${name}_delay_$conversion trig v(${name}_in) val=$half rise=$conversion targ v(${name}_out) val=$half rise=$conversion > /dev/null"
            }
            lappend lines "meas tran ${name}_low trig v(${name}_out) val=$half fall=1 targ v(${name}_out) val=$half rise=2 > /dev/null"
        }
        foreach {figure value} [list width_paused_ps_$sign "(clock_delay_1 - data_delay_1)*1e12" \
            width_recovered_ps_$sign "(clock_delay_2 - data_delay_2)*1e12" \
            out_low_clock_ps_$sign "clock_low*1e12" out_low_data_ps_$sign "data_low*1e12"] {
            lappend lines "let $figure = $value" "echo \"$figure = \$&$figure\""
        }
        lappend lines {*}[energy_lines _$sign $vdd [expr {$start_ps + $period_ps}] 1]
        lappend lines {*}[bank_lines $line $size 0 $vdd]
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::line_expected {} {
    set names transients
    foreach sign {p m} {
        foreach line {clock data} {
            foreach edge {rise fall} {
                lappend names ${line}_${edge}_ps_a$sign
            }
            lappend names shrink_${line}_ps_$sign low_${line}_ps_$sign out_low_${line}_ps_$sign
        }
        lappend names width_paused_ps_$sign width_recovered_ps_$sign
        lappend names energy_stage_fj_$sign energy_latch_fj_$sign energy_capture_fj_$sign
    }
    return $names
}

# Per corner and sample, on the sample's own seed, with the circuit of the
# sample decks so that the draws match: the data bank alone at every code
# given, START long, and STOP a pulse of pulse_ps at mid-supply from its
# source. The driver at code 0 passes the pulse on, widened, so the stage
# under test sees what stage 2 of the converter sees behind a STOP pulse of
# that width. Each code gives the width of the pulse at the input and the
# output of the data element under test, and where the pulse got to: 0 when
# it died in the driver, 1 when it died in the stage under test, 2 when it
# reached the output. A width that a pulse did not have is printed as -1,
# and only the count of where it got to is read then.
proc cusvern::bench::widen_deck {corner netlists kit seed nominal codes} {
    variable step_ps
    variable start_ps
    variable edge_ps
    variable pulse_ps
    set ports [ports [lindex $netlists 0] tdc_stage]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    lassign [sweep_times $nominal] width_ps stop_ps

    lappend lines "* cusvern stage bench: pulse widening of the data element at [dict get $corner name], mismatch seed $seed"
    lappend lines [header $corner $netlists 1 $seed $kit]
    lappend lines "" [circuit $ports] ""
    lappend lines ".control" "set transients = 0"
    lappend lines "alter @vstart\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p 10n \]"
    lappend lines "alter @vstop\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p [expr {$pulse_ps - $edge_ps}]p 10n \]"
    set held 0
    foreach code $codes {
        lappend lines {*}[bank_lines data $held $code $vdd]
        set held $code
        lappend lines "tran ${step_ps}p ${stop_ps}p" [count]
        set reached data_reached_w$code
        lappend lines "let $reached = 0" "let pulse_in = -1" "let pulse_out = -1"
        # a node carries a whole pulse when it crossed mid-supply and ended low
        foreach node {data_in data_out} {
            lappend lines "let top_$node = vecmax(v($node))" "let last_$node = v($node)\[length(v($node)) - 1\]"
        }
        lappend lines "if top_data_in > $half" "  if last_data_in < $half" "    let $reached = 1"
        lappend lines "    meas tran pulse_in trig v(data_in) val=$half rise=1 targ v(data_in) val=$half fall=1 > /dev/null"
        lappend lines "    if top_data_out > $half" "      if last_data_out < $half" "        let $reached = 2"
        lappend lines "        meas tran pulse_out trig v(data_out) val=$half rise=1 targ v(data_out) val=$half fall=1 > /dev/null"
        lappend lines "      end" "    end" "  end" "end"
        lappend lines "echo \"$reached = \$&$reached\""
        foreach {figure vector} {pulse_in pulse_in pulse_out pulse_out} {
            lappend lines "let ${figure}_ps = $vector*1e12" "if $vector < 0" "  let ${figure}_ps = -1" "end"
            lappend lines "echo \"data_${figure}_ps_w$code = \$&${figure}_ps\""
        }
    }
    lappend lines "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc cusvern::bench::widen_expected {codes} {
    set names transients
    foreach code $codes {
        lappend names data_reached_w$code data_pulse_in_ps_w$code data_pulse_out_ps_w$code
    }
    return $names
}
