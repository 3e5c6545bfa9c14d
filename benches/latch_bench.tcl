# usage: tclsh benches/latch_bench.tcl LIMITS STAGE_NETLIST LATCH_NETLIST FOLDER

source [file join [file dirname [file normalize [info script]]] latch_codes.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cusvern limits.tcl]

namespace eval latch {
    # stages behind the driver, so the line holds one latch more
    variable stages 5
    variable targets {first 2 second 4 pulse 3}

    # clock bank code of every stage, which keeps the transitions of
    # neighbouring latches apart (runs/latch-bench.md)
    variable code 6

    # latch k takes its grant on clock node k + capture, so as many clock
    # elements follow the last stage
    variable capture 2

    # source timing and ngspice print step, in ps
    variable start_ps 200
    variable edge_ps 20
    variable step_ps 5

    # Q is read this many stage delays after its capture node rises, twice
    # what the capture stage took to set Q at slow, and after a falling edge
    # has reached the latch, at clock node k+2 for START and at data node k
    # for STOP
    variable decide_delays 4
    variable event_delays 2

    # the transition search runs from STOP with START to this many stage
    # delays behind it, down to the resolution in ps, within a count of
    # transients
    variable search_delays 3
    variable resolution_ps 0.5
    variable searches 40

    # event and node offset of every reading, and its read delay
    variable readings {
        decided {begin capture_rise read_after}
        start_fell {fall_start capture_fall read_event}
        stop_fell {fall_stop data_fall read_event}
        both_fell {fall_stop data_fall read_event}
        pulse_ended {fall_stop data_fall read_event}
    }
}

# the kit and every corner of a limits file, as {kit {corner ...}}
proc latch::corners {path} {
    set name [file tail $path]
    set tables [cusvern::limits::read $path]

    set kit ""
    set top [lindex [cusvern::limits::entries $tables ""] 0]
    if {[dict exists $top keys kit]} {
        lassign [dict get $top keys kit] row value
        if {![regexp {^"([^"]+)"$} $value -> kit]} {
            error "$name line $row gives the kit as $value"
        }
    }
    if {$kit eq ""} {
        error "$name names no kit"
    }

    set corners {}
    set names {}
    foreach entry [cusvern::limits::entries $tables corner] {
        set corner [dict create]
        dict for {key place} [dict get $entry keys] {
            lassign $place row value
            if {$key ni {name process vdd temp}} {
                error "$name line $row sets $key in a corner, which the latch bench does not apply"
            }
            if {$key in {name process}} {
                if {![regexp {^"(\w+)"$} $value -> value]} {
                    error "$name line $row gives $key as $value"
                }
            } elseif {![string is double -strict $value]} {
                error "$name line $row gives $key as $value, which is no number"
            }
            dict set corner $key $value
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $name has no $key"
            }
        }
        if {[dict get $corner name] in $names} {
            error "$name names the corner [dict get $corner name] twice"
        }
        lappend names [dict get $corner name]
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "$name holds no corner"
    }
    return [list $kit $corners]
}

proc latch::indent {depth lines} {
    lmap line $lines {string cat [string repeat "  " $depth] $line}
}

# An instance line of tdc_latch with its nets given by port name, so an
# extracted netlist may order and spell its ports in its own way.
proc latch::instance {name ports nets} {
    set line "x$name"
    set known [lmap port $ports {string toupper $port}]
    foreach port $ports {
        if {![dict exists $nets [string toupper $port]]} {
            error "tdc_latch has a port $port that the latch bench does not know"
        }
        append line " " [dict get $nets [string toupper $port]]
    }
    foreach port [dict keys $nets] {
        if {$port ni $known} {
            error "tdc_latch has no port $port"
        }
    }
    return "$line tdc_latch"
}

# a vector in ps and a variable of the same time in seconds, for alter and tran
proc latch::moment {name expression} {
    return [list "let $name = $expression" "let ${name}_s = $name*1e-12" "set ${name}_at = \"\$&${name}_s\""]
}

proc latch::pulse {source delay width} {
    variable edge_ps
    return "alter @$source\[pulse\] = \[ 0 \$vdd_v \$${delay}_at ${edge_ps}p ${edge_ps}p \$${width}_at 100n \]"
}

proc latch::abort {condition message} {
    return [list "if $condition" "  echo \"Error: latch bench: $message\"" "  quit 1" "end"]
}

# a measure that must not fail, with its sentinel
proc latch::measure {name command} {
    return [list "let $name = -1" "meas tran $name $command > /dev/null" {*}[abort "$name < 0" "the measure $name failed"]]
}

# Picks the next STOP delay in the middle of the first bracket that is still
# wider than the resolution, or -1 when every bracket is narrow enough.
proc latch::choose {searched} {
    variable resolution_ps
    if {[llength $searched] == 0} {
        return [list "let delta = -1"]
    }
    set index [lindex $searched 0]
    return [list \
        "if high_$index - low_$index > $resolution_ps" \
        "  let delta = (low_$index + high_$index)/2" \
        "else" \
        {*}[indent 1 [choose [lrange $searched 1 end]]] \
        "end"]
}

# One transient from the operating point, STOP delta ps behind START, read
# by every searched latch.
proc latch::decide {searched} {
    variable step_ps
    lappend lines {*}[moment stop_search "begin_search + delta"]
    lappend lines [pulse vstop2 stop_search width_search] "tran ${step_ps}p \$search_stop_at" [count]
    foreach index $searched {
        lappend lines "let q_$index = -1" "meas tran q_$index find v(q$index) at=\$read_${index}_at > /dev/null"
        lappend lines {*}[measure clock_at_$index "when v(clock$index)=\$&half rise=1"]
        lappend lines {*}[measure data_at_$index "when v(data$index)=\$&half rise=1"]
        lappend lines {*}[abort "q_$index < -0.5" "Q$index was not read"]
        lappend lines "let lag_$index = (data_at_$index - clock_at_$index)*1e12"
    }
    return $lines
}

proc latch::count {} {
    return "let counted = \$transients + 1\nset transients = \"\$&counted\""
}

# enable nets of a line stage at the line's code, active low
proc latch::coded {line index} {
    variable code
    return [expr {$line eq "clock" && $index < $code ? 0 : "vdd"}]
}

# The ngspice deck of one corner: the line at its code, the transitions of the
# latches that the targets need, and the case transient. Every conversion of
# the case transient follows another one by the same gap, so that both lines
# have fallen back at every node before the next.
proc latch::deck {corner stage latch kit} {
    variable stages
    variable targets
    variable conversions
    variable readings
    variable capture
    variable start_ps
    variable edge_ps
    variable step_ps
    variable decide_delays
    variable event_delays
    variable search_delays
    variable resolution_ps
    variable searches
    variable pulse_margin_delays

    set latches [expr {$stages + 1}]
    set last [expr {$latches - 1}]
    set nodes [expr {$latches + $capture}]
    set last_node [expr {$nodes - 1}]
    set ports [cusvern::bench::ports $stage tdc_stage]
    set latch_ports [cusvern::bench::ports $latch tdc_latch]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    if {[cusvern::bench::bank_size $ports] < $latch::code} {
        error "the stage has [cusvern::bench::bank_size $ports] units a bank, the line's code $latch::code needs more"
    }

    # the two transitions around each target code
    set searched {}
    dict for {conversion code} $targets {
        if {$code < 1 || $code >= $latches} {
            error "the $conversion conversion asks for code $code, which holds no ones or no zeros on $latches latches"
        }
        lappend searched [expr {$code - 1}] $code
    }
    set searched [lsort -integer -unique $searched]
    set furthest [lindex $searched end]
    set sources [concat lead [dict keys $conversions]]

    lappend lines "latch bench: tdc_latch on a line of $stages tdc_stage cells and a driver at [dict get $corner name]"
    lappend lines [cusvern::bench::header $corner [list $stage $latch] 0 0 $kit]
    lappend lines "" "vsupply vdd 0 {supply}"
    lappend lines "" "* one source a conversion, in series, so each can be altered on its own"
    foreach line {start stop} {
        set count [llength $sources]
        for {set index 1} {$index <= $count} {incr index} {
            set from [expr {$index == 1 ? $line : "${line}_$index"}]
            set to [expr {$index == $count ? 0 : "${line}_[expr {$index + 1}]"}]
            lappend lines "v$line$index $from $to pulse(0 0 ${start_ps}p ${edge_ps}p ${edge_ps}p 1n 100n)"
        }
    }

    lappend lines "" "* driver at code 0, then the line at clock code $code, enables active low"
    lappend lines [cusvern::bench::stage driver $ports {CI start CO clock0 DI stop DO data0 VDD vdd VSS 0} cusvern::bench::tied]
    for {set index 1} {$index <= $stages} {incr index} {
        set before [expr {$index - 1}]
        lappend lines [cusvern::bench::stage stage$index $ports \
            [list CI clock$before CO clock$index DI data$before DO data$index VDD vdd VSS 0] latch::coded]
    }
    lappend lines "" "* clock elements that clock the last captures, data input at VSS, code 0"
    for {set index $latches} {$index < $nodes} {incr index} {
        set before [expr {$index - 1}]
        lappend lines [cusvern::bench::stage clock$index $ports \
            [list CI clock$before CO clock$index DI 0 DO data$index VDD vdd VSS 0] cusvern::bench::tied]
    }
    lappend lines "" "* a latch on every node pair, captured by clock node k+$capture"
    for {set index 0} {$index < $latches} {incr index} {
        set nets [list C clock$index D data$index K clock[expr {$index + $capture}] Q q$index VDD vdd VSS 0]
        lappend lines [instance latch$index $latch_ports $nets]
    }

    lappend lines "" ".control" "set transients = 0" "set vdd_v = \"$vdd\"" "let half = $half"

    # node offsets from the source edges, with STOP beside START
    lappend lines "" "* line delays"
    # the falls take up to about 500 ps a stage at slow, so the transient
    # runs on for 6 ns after START falls
    set width_ps 2500
    set tail_ps 6000
    set fall_ps [expr {$start_ps + $edge_ps + $width_ps}]
    foreach line {start stop} {
        lappend lines "alter @v${line}1\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p 100n \]"
    }
    lappend lines "tran ${step_ps}p [expr {$fall_ps + $tail_ps}]p" [count]
    for {set index 0} {$index < $nodes} {incr index} {
        foreach line [expr {$index < $latches ? "clock data" : "clock"}] {
            foreach edge {rise fall} origin [list $start_ps $fall_ps] {
                lappend lines {*}[measure t_${line}_${edge}_$index "when v($line$index)=\$&half $edge=1"]
                lappend lines "let ${line}_${edge}_$index = t_${line}_${edge}_$index*1e12 - $origin"
            }
        }
    }
    for {set index 0} {$index < $latches} {incr index} {
        set node [expr {$index + $capture}]
        lappend lines "let capture_rise_$index = clock_rise_$node" "let capture_fall_$index = clock_fall_$node"
    }
    lappend lines "let stage_delay = (clock_rise_$last - clock_rise_0)/$stages"
    lappend lines {*}[abort "stage_delay <= 0" "the clock line has no positive delay"]
    lappend lines "let read_after = $decide_delays*stage_delay" "let read_event = $event_delays*stage_delay"
    # the trailing edges of the skewed stages are several times slower than
    # their converted edges, so a conversion waits for both lines to fall back
    lappend lines "let fall_line = clock_fall_$last_node" "if data_fall_$last > fall_line" "  let fall_line = data_fall_$last" "end"
    lappend lines "let gap = 2*read_event + 4*stage_delay + fall_line"
    lappend lines "echo \"stage_delay_ps = \$&stage_delay\"" "echo \"read_after_ps = \$&read_after\"" \
        "echo \"gap_ps = \$&gap\""

    # Transitions: each transient holds one conversion from the operating
    # point, where every node of the line and of the arbiter rests as after
    # a long pause, and narrows the bracket of every searched latch. A search
    # after a leading conversion put the transitions within 0.8 ps of these
    # at tt (runs/latch-bench.md), well inside the half code that separates
    # every input from them.
    lappend lines "" "* transitions"
    set search_top "$search_delays*stage_delay"
    foreach line {start stop} {
        lappend lines "alter @v${line}1\[pulse\] = \[ 0 0 ${start_ps}p ${edge_ps}p ${edge_ps}p 1n 100n \]"
    }
    lappend lines {*}[moment begin_search $start_ps]
    lappend lines {*}[moment width_search "clock_rise_$last_node + read_after + 2*stage_delay"]
    lappend lines [pulse vstart2 begin_search width_search]
    foreach index $searched {
        lappend lines {*}[moment read_$index "begin_search + capture_rise_$index + read_after"]
    }
    lappend lines "let search_end = read_$furthest + [expr {2 * $step_ps}]"
    lappend lines "if search_end < begin_search + $search_top + data_rise_$furthest + stage_delay" \
        "  let search_end = begin_search + $search_top + data_rise_$furthest + stage_delay" "end"
    lappend lines {*}[moment search_stop search_end]
    foreach end {low high} delta [list 0 $search_top] state {0 1} {
        lappend lines "let delta = $delta"
        lappend lines {*}[decide $searched]
        foreach index $searched {
            set wrong [expr {$state ? "q_$index <= half" : "q_$index > half"}]
            lappend lines {*}[abort $wrong "Q$index reads [expr {!$state}] with STOP \$&delta ps behind START, the $end end of the search"]
            lappend lines "let ${end}_$index = delta" "let lag_${end}_$index = lag_$index"
        }
    }
    lappend lines "repeat $searches"
    lappend lines {*}[indent 1 [choose $searched]]
    lappend lines "  if delta > -0.5"
    lappend lines {*}[indent 2 [decide $searched]]
    foreach index $searched {
        lappend lines {*}[indent 2 [list \
            "if q_$index > half" \
            "  if delta < high_$index" \
            "    let high_$index = delta" \
            "    let lag_high_$index = lag_$index" \
            "  end" \
            "else" \
            "  if delta > low_$index" \
            "    let low_$index = delta" \
            "    let lag_low_$index = lag_$index" \
            "  end" \
            "end"]]
    }
    lappend lines "  end" "end"
    foreach index $searched {
        lappend lines {*}[abort "high_$index - low_$index > $resolution_ps" \
            "Q$index found no transition within $searches transients"]
        lappend lines "let threshold_$index = (low_$index + high_$index)/2"
        lappend lines "let offset_$index = (lag_low_$index + lag_high_$index)/2"
        lappend lines "echo \"threshold_${index}_ps = \$&threshold_$index\"" "echo \"offset_${index}_ps = \$&offset_$index\""
    }
    dict for {conversion code} $targets {
        set below [expr {$code - 1}]
        lappend lines {*}[abort "threshold_$code - threshold_$below < [expr {2 * $resolution_ps}]" \
            "the transitions of Q$below and Q$code are not in order"]
        lappend lines "let input_$conversion = (threshold_$below + threshold_$code)/2"
        lappend lines "let margin_$conversion = (threshold_$code - threshold_$below)/2"
        lappend lines "echo \"${conversion}_input_ps = \$&input_$conversion\"" \
            "echo \"${conversion}_margin_ps = \$&margin_$conversion\"" "echo \"${conversion}_target = $code\""
    }

    # The STOP pulse of a latch of data first must still be high when its
    # capture node rises. A source pulse of width w, from edge start to edge
    # start, ends at data node k at input + w + data_fall_k after START rose.
    set pulse_target [dict get $targets pulse]
    lappend lines "" "* the narrowest STOP pulse that each latch of data first still sees at its capture edge"
    for {set index $pulse_target} {$index < $latches} {incr index} {
        lappend lines "let pulse_least_$index = capture_rise_$index - data_fall_$index - input_pulse"
        lappend lines "echo \"pulse_least_${index}_ps = \$&pulse_least_$index\""
    }
    lappend lines "let pulse_narrowest = pulse_least_$pulse_target"
    for {set index [expr {$pulse_target + 1}]} {$index < $latches} {incr index} {
        lappend lines "if pulse_least_$index > pulse_narrowest" "  let pulse_narrowest = pulse_least_$index" "end"
    }
    # below zero the capture edge does not bind, and the margin alone is run
    lappend lines "let pulse_width = $pulse_margin_delays*stage_delay"
    lappend lines "if pulse_narrowest > 0" "  let pulse_width = pulse_narrowest + $pulse_margin_delays*stage_delay" "end"
    lappend lines {*}[abort "pulse_width < $edge_ps" "the STOP pulse would be narrower than its own edge"]
    lappend lines "echo \"pulse_narrowest_ps = \$&pulse_narrowest\"" "echo \"pulse_width_ps = \$&pulse_width\""

    # The case transient, a short leading pulse on both lines, so every
    # latch has decided once, and three conversions, each a gap after the
    # later source fell in the one before.
    set decided "clock_rise_$last_node + read_after + stage_delay"
    lappend lines "" "* lead: START and STOP together for two stage delays"
    lappend lines "let begin_lead = $start_ps"
    lappend lines "let fall_start_lead = begin_lead + $edge_ps + 2*stage_delay" "let fall_stop_lead = fall_start_lead"
    lappend lines "let input_lead = 0"
    lappend lines "" "* first: START falls after every decision, STOP after START has fallen at every node"
    lappend lines "let begin_first = fall_start_lead + gap"
    lappend lines "let fall_start_first = begin_first + $edge_ps + $decided"
    lappend lines "let fall_stop_first = fall_start_first + clock_fall_$last_node + read_event"

    lappend lines "" "* second: STOP falls after every decision, START after STOP has fallen at every node"
    lappend lines "let begin_second = fall_stop_first + gap"
    lappend lines "let fall_stop_second = begin_second + $edge_ps + $decided"
    lappend lines "let fall_start_second = fall_stop_second + data_fall_$last + read_event"

    lappend lines "" "* pulse: a STOP pulse of the width above, START falls after every decision"
    lappend lines "let begin_pulse = fall_start_second + gap"
    lappend lines "let fall_stop_pulse = begin_pulse + input_pulse + pulse_width"
    lappend lines "let fall_start_pulse = begin_pulse + $edge_ps + $decided"
    lappend lines {*}[abort "fall_stop_pulse >= fall_start_pulse" "the STOP pulse of \$&pulse_width ps does not end inside START"]

    lappend lines "" "* sources and reading times"
    set index 0
    foreach conversion $sources {
        incr index
        lappend lines {*}[moment start_$conversion begin_$conversion]
        lappend lines {*}[moment stop_$conversion "begin_$conversion + input_$conversion"]
        lappend lines {*}[moment width_start_$conversion "fall_start_$conversion - begin_$conversion - $edge_ps"]
        lappend lines {*}[moment width_stop_$conversion "fall_stop_$conversion - begin_$conversion - input_$conversion - $edge_ps"]
        lappend lines [pulse vstart$index start_$conversion width_start_$conversion]
        lappend lines [pulse vstop$index stop_$conversion width_stop_$conversion]
    }
    dict for {conversion names} $conversions {
        foreach reading $names {
            lassign [dict get $readings $reading] event offset delay
            for {set latch_index 0} {$latch_index < $latches} {incr latch_index} {
                lappend lines {*}[moment ${conversion}_${reading}_$latch_index \
                    "${event}_$conversion + ${offset}_$latch_index + $delay"]
            }
        }
    }
    lappend lines {*}[moment case_stop "fall_start_pulse + clock_fall_$last_node + read_event + $step_ps"]
    lappend lines "tran ${step_ps}p \$case_stop_at" [count]

    # how long the pulse outlasts the capture edge at each latch of data first
    set pulse_edge [expr {[lsearch -exact $sources pulse] + 1}]
    for {set latch_index $pulse_target} {$latch_index < $latches} {incr latch_index} {
        set node [expr {$latch_index + $capture}]
        lappend lines {*}[measure pulse_end_$latch_index "when v(data$latch_index)=\$&half fall=$pulse_edge"]
        lappend lines {*}[measure pulse_capture_$latch_index "when v(clock$node)=\$&half rise=$pulse_edge"]
        lappend lines "let pulse_slack_q$latch_index = (pulse_end_$latch_index - pulse_capture_$latch_index)*1e12"
        lappend lines "echo \"pulse_slack_q$latch_index = \$&pulse_slack_q$latch_index\""
    }

    # the grant nodes of every latch at the mid-supply crossing of its
    # capture node, as their distance
    set edge 1
    dict for {conversion names} $conversions {
        incr edge
        for {set latch_index 0} {$latch_index < $latches} {incr latch_index} {
            set node [expr {$latch_index + $capture}]
            set name ${conversion}_grants_q$latch_index
            lappend lines {*}[measure capture_at "when v(clock$node)=\$&half rise=$edge"]
            # a grant node can swing below VSS, so its sentinel lies far lower
            lappend lines "let grant_one = -10" "let grant_two = -10"
            lappend lines "meas tran grant_one find v(xlatch$latch_index.g1) at=\$&capture_at > /dev/null"
            lappend lines "meas tran grant_two find v(xlatch$latch_index.g2) at=\$&capture_at > /dev/null"
            lappend lines {*}[abort "grant_one < -5 or grant_two < -5" "the grants of latch $latch_index were not read at $conversion"]
            lappend lines "let $name = abs(grant_one - grant_two)" "echo \"$name = \$&$name\""
        }
    }

    dict for {conversion names} $conversions {
        foreach reading $names {
            for {set latch_index 0} {$latch_index < $latches} {incr latch_index} {
                set name ${conversion}_${reading}_q$latch_index
                lappend lines "let $name = -1" \
                    "meas tran $name find v(q$latch_index) at=\$${conversion}_${reading}_${latch_index}_at > /dev/null"
                lappend lines {*}[abort "$name < -0.5" "Q$latch_index was not read at $conversion $reading"]
                lappend lines "echo \"$name = \$&$name\""
            }
        }
    }
    lappend lines "echo \"latches = $latches\"" "echo \"vdd = $vdd\"" "echo \"transients = \$transients\""
    lappend lines ".endc" "" ".end"

    return [kept $lines]
}

# A vector that let creates after a transient lives in that transient's plot
# and is gone after the next one, so every vector that the control lines keep
# is created before the first transient, in the constant plot.
proc latch::kept {lines} {
    set text [join $lines \n]
    set measured {}
    foreach {-> name} [regexp -all -inline -line {^\s*meas tran (\w+)} $text] {
        lappend measured $name
    }
    set kept {}
    foreach {-> name} [regexp -all -inline -line {^\s*let (\w+) =} $text] {
        if {$name ni $measured && $name ni $kept} {
            lappend kept $name
        }
    }
    set first [lsearch -exact $lines ".control"]
    set lines [linsert $lines [expr {$first + 1}] {*}[lmap name $kept {string cat "let $name = 0"}]]
    return [join $lines \n]\n
}

# Every corner in a folder of its own, then the codes of each. Returns the
# exit status.
proc latch::main {arguments} {
    variable targets
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh benches/latch_bench.tcl LIMITS STAGE_NETLIST LATCH_NETLIST FOLDER"
        return 1
    }
    lassign $arguments limits stage latch folder
    if {[catch {
        lassign [corners $limits] kit corners
        set jobs {}
        foreach corner $corners {
            set deck [deck $corner [file normalize $stage] [file normalize $latch] $kit]
            lappend jobs [cusvern::runner::job [file join $folder [dict get $corner name]] $deck $kit]
        }
        file mkdir $folder
        cusvern::runner::write_manifest [file join $folder manifest] $jobs
        cusvern::runner::pool [file join $folder manifest] 0 "latch bench corners"
    } message]} {
        puts "Error: latch bench: $message"
        return 1
    }

    set extras {stage_delay_ps read_after_ps gap_ps pulse_narrowest_ps pulse_width_ps transients}
    dict for {conversion -} $targets {
        lappend extras ${conversion}_input_ps ${conversion}_margin_ps
    }
    set failed 0
    foreach corner $corners {
        set name [dict get $corner name]
        set run [file join $folder $name]
        puts "corner $name"
        if {[catch {
            cusvern::runner::result $run {latches}
            set log [file join $run run.log]
            lassign [check $log] codes failures
            set channel [open $log]
            set text [read $channel]
            close $channel
            set names [regexp -all -inline -line {^(?:threshold|offset|pulse_least)_\d+_ps(?= =)} $text]
            set figures [cusvern::runner::parse $text [concat $extras $names] [file tail $log]]
        } message]} {
            puts "Error: latch bench: $name: $message"
            set failed 1
            continue
        }
        foreach line [report $codes] {
            puts "  $line"
        }
        dict for {figure value} $figures {
            puts "  $figure = [format %.6g $value]"
        }
        foreach failure $failures {
            puts "Error: latch bench: $name: $failure"
            set failed 1
        }
    }
    if {!$failed} {
        puts "latch bench: every case holds at [llength $corners] corners"
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [latch::main $::argv]
}
