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
}

# every figure that a log of the case transient must print
proc latch::expected {latches} {
    variable conversions
    set names {latches vdd}
    dict for {conversion readings} $conversions {
        lappend names ${conversion}_target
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

# The code of every reading, and the failures of every conversion. Each
# decided code must hold ones and zeros and be the code its input was chosen
# for, every later reading must repeat the decided bits, and successive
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
        if {$decided ne "" && $previous ne ""} {
            lassign $previous before_name before_bits
            if {$decided eq $before_bits} {
                lappend failures "$conversion: the decided bits $decided repeat those of $before_name"
            }
        }
        set previous [expr {$decided eq "" ? "" : [list $conversion $decided]}]
    }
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
    set count [dict get [cusvern::runner::parse $log {latches} $where] latches]
    set values [cusvern::runner::parse $log [expected [whole $count latches]] $where]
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
