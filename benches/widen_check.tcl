# usage: tclsh benches/widen_check.tcl CHECK_LOG TRIM_POST_LOG

namespace eval widen {
    variable number {-?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable tolerance 0.1
}

proc widen::lines {path} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# the value of the one line "name = value" or "label: code N" in a log
proc widen::field {path lines pattern what} {
    set found {}
    set row 0
    foreach line $lines {
        incr row
        if {![regexp "^\\s*[lindex $pattern 0]" $line]} continue
        if {![regexp [lindex $pattern 1] $line -> value]} {
            error "[file tail $path] line $row is garbled: $line"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "[file tail $path] holds no $what"
    }
    if {[llength $found] > 1} {
        error "[file tail $path] holds $what [llength $found] times"
    }
    return [lindex $found 0]
}

# code and widening in ps of the hand deck
proc widen::read_check {path} {
    variable number
    set lines [lines $path]
    set code [field $path $lines [list {code\M} "^\\s*code\\s*=\\s*(-?\[0-9\]+)\\s*\$"] "code line"]
    set widening [field $path $lines [list {widening_ps\M} "^\\s*widening_ps\\s*=\\s*($number)\\s*\$"] widening_ps]
    return [list [scan $code %d] $widening]
}

# code and widen_min_ps of the trim bench's post log
proc widen::read_trim {path} {
    variable number
    set lines [lines $path]
    set widening [field $path $lines [list {widen_min_ps\M} "^\\s*widen_min_ps\\s*=\\s*($number)\\s*\$"] widen_min_ps]
    set code [field $path $lines [list {least widening:} "^\\s*least widening:\\s*code\\s+(-?\[0-9\]+)\\s*\$"] "least widening line"]
    return [list [scan $code %d] $widening]
}

# the report lines, or an error when the two figures disagree
proc widen::compare {check trim} {
    variable tolerance
    lassign $check check_code check_widening
    lassign $trim trim_code trim_widening
    if {$check_code != $trim_code} {
        error "the hand deck runs code $check_code, but the trim bench's least widening lies at code $trim_code"
    }
    if {$trim_widening == 0} {
        error "the trim bench's widen_min_ps is 0, so the two cannot be compared as a ratio"
    }
    set ratio [expr {double($check_widening) / $trim_widening}]
    set lines [list \
        "code $check_code" \
        "widening_ps = [format %.9g $check_widening] (hand deck)" \
        "widen_min_ps = [format %.9g $trim_widening] (trim bench)" \
        "ratio = [format %.4f $ratio]"]
    if {abs($check_widening - $trim_widening) > $tolerance * abs($trim_widening)} {
        error "[join $lines {, }]: the hand deck differs from the trim bench by more than [expr {round($tolerance * 100)}] %"
    }
    return $lines
}

proc widen::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh benches/widen_check.tcl CHECK_LOG TRIM_POST_LOG"
        exit 1
    }
    lassign $arguments check_log trim_log
    if {[catch {compare [read_check $check_log] [read_trim $trim_log]} report]} {
        puts stderr "Error: widen check: $report"
        exit 1
    }
    puts [join $report \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    widen::main $::argv
}
