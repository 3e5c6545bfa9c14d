lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] cusvern]
package require cusvern

namespace eval latch {
    # conversions of the case transient in order, each with its readings of Q
    variable conversions {
        first {decided start_fell both_fell}
        second {decided stop_fell start_fell}
        pulse {decided pulse_ended start_fell}
    }

    # Q is read as a level only within this fraction of the supply from a rail
    variable level 0.2

    # A latch whose two grant nodes lie closer than this fraction of the
    # supply at the mid-supply crossing of its capture node decided at
    # balance. The losing grant is at most at VDD, so a pair this far apart
    # has its winner at or below 0.4 VDD, past the switching point of grant
    # inverters with a 0.13 um pmos, 0.44 to 0.51 VDD over the corners of the
    # limits file (runs/latch-bench.md). The 0.26 um pmos of the present
    # grant inverters lowers it, and it was not swept again. A closer winner
    # may not have reached the set or reset nand at the capture edge.
    variable balance 0.6

    # The narrow STOP pulse lasts this many stage delays longer than the
    # narrowest that is still high at each latch of data first when its
    # capture node rises, or than none where that width is below zero. The
    # data node must stay high until the inverted capture clock has turned
    # the foot off, one small inverter after the capture node, and the
    # offsets come from a long pulse whose trailing edges start from settled
    # nodes. A line element is two inverters on larger loads, so one stage
    # delay covers both.
    variable pulse_margin_delays 1

    # printed figures carry six digits
    variable printed_ps 0.001
}

# every figure that a log of the case transient must print, for a line of
# latches and the target code of the pulse conversion
proc latch::expected {latches pulse_target} {
    variable conversions
    set names {latches vdd stage_delay_ps pulse_narrowest_ps pulse_width_ps}
    for {set index $pulse_target} {$index < $latches} {incr index} {
        lappend names pulse_least_${index}_ps pulse_slack_q$index
    }
    dict for {conversion readings} $conversions {
        lappend names ${conversion}_target
        for {set index 0} {$index < $latches} {incr index} {
            lappend names ${conversion}_grants_q$index
        }
        foreach reading $readings {
            for {set index 0} {$index < $latches} {incr index} {
                lappend names ${conversion}_${reading}_q$index
            }
        }
    }
    return $names
}

proc latch::whole {value name} {
    if {$value != round($value)} {
        error "$name = $value is no whole number"
    }
    return [expr {int(round($value))}]
}

# Q0 first as a string of 0 and 1. A latch that is still deciding, or that
# has lost its state, reads neither level and fails the reading.
proc latch::bits {values reading latches supply} {
    variable level
    set bits ""
    for {set index 0} {$index < $latches} {incr index} {
        set volts [dict get $values ${reading}_q$index]
        if {$volts > (1 - $level) * $supply} {
            append bits 1
        } elseif {$volts < $level * $supply} {
            append bits 0
        } else {
            error "$reading: Q$index is at [format %.3g $volts] V, which is neither level"
        }
    }
    return $bits
}

proc latch::ones {bits} {
    return [llength [lsearch -all [split $bits ""] 1]]
}

# The least distance of the grant nodes over the latches of one conversion,
# at the capture edge, and a failure for every latch that decided at balance.
proc latch::grants {values conversion latches supply} {
    variable balance
    set least ""
    set failures {}
    for {set index 0} {$index < $latches} {incr index} {
        set volts [dict get $values ${conversion}_grants_q$index]
        if {$volts < 0} {
            error "${conversion}_grants_q$index = $volts is negative"
        }
        if {$least eq "" || $volts < $least} {
            set least $volts
        }
        if {$volts < $balance * $supply} {
            lappend failures [format "%s: latch %d decided at balance, its grants %.3g V apart at its capture edge, below %g VDD" \
                $conversion $index $volts $balance]
        }
    }
    return [list $least $failures]
}

# The least time by which the STOP pulse outlasts the capture edge at a latch
# of data first, with that latch, and the failures of the pulse: a width
# below the narrowest plus the margin, or an end at a latch of data first
# before its capture node rose. The narrowest must be the greatest least
# width of the latches of data first.
proc latch::pulse_rule {values latches} {
    variable pulse_margin_delays
    variable printed_ps
    set target [whole [dict get $values pulse_target] pulse_target]
    set narrowest [dict get $values pulse_narrowest_ps]
    set width [dict get $values pulse_width_ps]
    set delay [dict get $values stage_delay_ps]
    if {$delay <= 0} {
        error "stage_delay_ps = $delay is not positive"
    }
    set greatest ""
    for {set index $target} {$index < $latches} {incr index} {
        set least [dict get $values pulse_least_${index}_ps]
        if {$greatest eq "" || $least > $greatest} {
            set greatest $least
        }
    }
    if {$greatest ne "" && abs($narrowest - $greatest) > $printed_ps} {
        error "pulse_narrowest_ps = $narrowest is not the greatest least width, $greatest"
    }

    set failures {}
    set needed [expr {max($narrowest, 0) + $pulse_margin_delays * $delay}]
    if {$width < $needed - $printed_ps} {
        lappend failures [format "pulse: the STOP pulse is %.2f ps wide, below the %.2f ps of the narrowest and the margin" $width $needed]
    }
    set least ""
    for {set index $target} {$index < $latches} {incr index} {
        set slack [dict get $values pulse_slack_q$index]
        if {$least eq "" || $slack < [lindex $least 0]} {
            set least [list $slack $index]
        }
        if {$slack <= 0} {
            lappend failures [format "pulse: the STOP pulse ends at latch %d %.2f ps before its capture node rises" $index [expr {-$slack}]]
        }
    }
    return [list $least $failures]
}

# The code of every reading, the least grant distance of every conversion
# and the least time that the STOP pulse outlasts a capture edge, and the
# failures of every conversion. Each decided code must hold ones and zeros
# and be the code its input was chosen for, no latch may decide at balance,
# every later reading must repeat the decided bits, and successive
# conversions must differ.
proc latch::judge {values} {
    variable conversions
    set latches [whole [dict get $values latches] latches]
    if {$latches < 3} {
        error "latches = $latches, a line needs at least 3"
    }
    set supply [dict get $values vdd]
    if {$supply <= 0} {
        error "vdd = $supply is not positive"
    }

    set codes {}
    set failures {}
    set previous ""
    dict for {conversion readings} $conversions {
        set target [whole [dict get $values ${conversion}_target] ${conversion}_target]
        lassign [grants $values $conversion $latches $supply] least balanced
        lappend failures {*}$balanced
        set decided ""
        foreach reading $readings {
            if {[catch {bits $values ${conversion}_$reading $latches $supply} bits]} {
                lappend failures $bits
                continue
            }
            set code [ones $bits]
            lappend codes ${conversion}_${reading}_code $code
            if {$reading eq "decided"} {
                set decided $bits
                if {$code == 0 || $code == $latches} {
                    lappend failures "$conversion: the decided code $code ($bits) does not hold both ones and zeros"
                }
                if {$code != $target} {
                    lappend failures "$conversion: the decided code is $code ($bits), and its input was chosen for $target"
                }
            } elseif {$decided ne "" && $bits ne $decided} {
                lappend failures "$conversion: Q reads $bits (code $code) after $reading, and $decided at the decision"
            }
        }
        lappend codes ${conversion}_grants_least_v $least
        if {$decided ne "" && $previous ne ""} {
            lassign $previous before_name before_bits
            if {$decided eq $before_bits} {
                lappend failures "$conversion: the decided bits $decided repeat those of $before_name"
            }
        }
        set previous [expr {$decided eq "" ? "" : [list $conversion $decided]}]
    }
    lassign [pulse_rule $values $latches] slack pulsed
    lappend codes pulse_slack_least_ps [lindex $slack 0] pulse_slack_latch [lindex $slack 1]
    lappend failures {*}$pulsed
    return [list $codes $failures]
}

# Codes and failures of one ngspice log. A log that does not print every
# figure, or prints one twice or as no number, is an error.
proc latch::check {path} {
    if {![file isfile $path]} {
        error "no simulation log $path"
    }
    set channel [open $path]
    set log [read $channel]
    close $channel
    set where [file tail $path]
    set head [cusvern::runner::parse $log {latches pulse_target} $where]
    set latches [whole [dict get $head latches] latches]
    set target [whole [dict get $head pulse_target] pulse_target]
    if {$target < 0 || $target > $latches} {
        error "pulse_target = $target lies outside a line of $latches latches"
    }
    set values [cusvern::runner::parse $log [expected $latches $target] $where]
    return [judge $values]
}

proc latch::report {codes} {
    set lines {}
    dict for {name code} $codes {
        lappend lines "$name = $code"
    }
    return $lines
}

proc latch::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/latch_codes.tcl LOG"
        return 1
    }
    if {[catch {check [lindex $arguments 0]} result]} {
        puts "Error: latch codes: $result"
        return 1
    }
    lassign $result codes failures
    puts [join [report $codes] \n]
    foreach failure $failures {
        puts "Error: latch codes: $failure"
    }
    return [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [latch::main $::argv]
}
