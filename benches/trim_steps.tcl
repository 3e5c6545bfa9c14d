source [file join [file dirname [file dirname [file normalize [info script]]]] cusvern sizing.tcl]

namespace eval trim {
    variable number {(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable sizing [file join [file dirname [file dirname [file normalize [info script]]]] sizing tdc16.tcl]
    if {[info exists ::env(CUSVERN_SIZING)] && $::env(CUSVERN_SIZING) ne ""} {
        variable sizing $::env(CUSVERN_SIZING)
    }
}

# units per bank
proc trim::units {{path ""}} {
    variable sizing
    if {$path eq ""} { set path $sizing }
    set units [dict get [cusvern::sizing::read $path {trim_n}] trim_n]
    if {![string is integer -strict $units] || $units < 1} {
        error "$path gives trim_n = $units, not a positive integer"
    }
    return $units
}

# code -> {clock data data_fall} in seconds
proc trim::read_log {path units} {
    variable number
    if {![file exists $path]} {
        error "no simulation log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set pattern "^\\s*trim_code\\s+(-?\[0-9\]+)\\s+clock\\s+($number)\\s+data\\s+($number)\\s+data_fall\\s+($number)\\s*\$"
    set earlier "^\\s*trim_code\\s+(-?\[0-9\]+)\\s+clock\\s+($number)\\s+data\\s+($number)\\s*\$"
    set delays [dict create]
    set where [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^\s*trim_code\M} $line]} continue
        if {[regexp $earlier $line]} {
            error "[file tail $path] line $row has no data_fall delay: $line"
        }
        if {![regexp $pattern $line -> code clock data data_fall]} {
            error "[file tail $path] line $row is garbled: $line"
        }
        scan $code %d code
        if {$clock <= 0 || $data <= 0 || $data_fall <= 0} {
            error "[file tail $path] line $row holds a delay that is not positive: $line"
        }
        if {[dict exists $delays $code]} {
            error "code $code is printed twice, on lines [dict get $where $code] and $row of [file tail $path]"
        }
        dict set delays $code [list $clock $data $data_fall]
        dict set where $code $row
    }

    if {[dict size $delays] == 0} {
        error "[file tail $path] holds no trim_code line"
    }
    dict for {code -} $delays {
        if {$code < -$units || $code > $units} {
            error "code $code lies outside -$units to $units"
        }
    }
    set missing {}
    for {set code -$units} {$code <= $units} {incr code} {
        if {![dict exists $delays $code]} { lappend missing $code }
    }
    if {[llength $missing] > 0} {
        set expected [expr {2 * $units + 1}]
        error "[dict size $delays] of $expected codes in [file tail $path], missing: [join $missing {, }]"
    }
    return $delays
}

# one row per bank and count of enabled units: bank units delay_ps step_ps
proc trim::table {delays units} {
    set rows {}
    foreach bank {clock data} index {0 1} sign {1 -1} {
        set previous ""
        for {set count 0} {$count <= $units} {incr count} {
            set delay [expr {[lindex [dict get $delays [expr {$sign * $count}]] $index] * 1e12}]
            set step [expr {$previous eq "" ? "" : $delay - $previous}]
            lappend rows [list $bank $count $delay $step]
            set previous $delay
        }
    }
    return $rows
}

proc trim::figures {delays units} {
    set least ""
    set greatest ""
    foreach row [table $delays $units] {
        lassign $row bank count delay step
        if {$step eq ""} continue
        if {$least eq "" || $step < [lindex $least 2]} { set least [list $bank $count $step] }
        if {$greatest eq "" || $step > [lindex $greatest 2]} { set greatest [list $bank $count $step] }
    }

    # data fall minus clock rise, the widening of a pulse in one stage
    set narrowest ""
    for {set code -$units} {$code <= $units} {incr code} {
        lassign [dict get $delays $code] clock - data_fall
        set widening [expr {($data_fall - $clock) * 1e12}]
        if {$narrowest eq "" || $widening < [lindex $narrowest 1]} {
            set narrowest [list $code $widening]
        }
    }

    lassign [dict get $delays 0] clock data
    lassign [dict get $delays $units] clock_full
    lassign [dict get $delays -$units] - data_full
    return [dict create \
        step_min_ps [lindex $least 2] \
        step_max_ps [lindex $greatest 2] \
        least_step [lrange $least 0 1] \
        greatest_step [lrange $greatest 0 1] \
        skew_ps [expr {($clock - $data) * 1e12}] \
        clock_delay_ps [expr {$clock * 1e12}] \
        data_delay_ps [expr {$data * 1e12}] \
        clock_span_ps [expr {($clock_full - $clock) * 1e12}] \
        data_span_ps [expr {($data_full - $data) * 1e12}] \
        widen_min_ps [lindex $narrowest 1] \
        least_widening [lindex $narrowest 0]]
}

proc trim::write_table {path rows} {
    set channel [open $path w]
    puts $channel "bank,units,delay_ps,step_ps"
    foreach row $rows {
        lassign $row bank count delay step
        puts $channel [join [list $bank $count [format %.9g $delay] [expr {$step eq "" ? "" : [format %.9g $step]}]] ,]
    }
    close $channel
}

# figures, then where the extremes lie
proc trim::report {figures} {
    set lines {}
    foreach name {step_min_ps step_max_ps skew_ps clock_delay_ps data_delay_ps clock_span_ps data_span_ps widen_min_ps} {
        lappend lines "$name = [format %.9g [dict get $figures $name]]"
    }
    lassign [dict get $figures least_step] bank count
    lappend lines "least step: $bank bank, unit $count"
    lassign [dict get $figures greatest_step] bank count
    lappend lines "greatest step: $bank bank, unit $count"
    lappend lines "least widening: code [dict get $figures least_widening]"
    return $lines
}

proc trim::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "Error: SIGNOFF_DIR is not set"
        exit 1
    }
    set folder $::env(SIGNOFF_DIR)
    if {[catch {
        set units [units]
        set delays [read_log [file join $folder run.log] $units]
        set figures [figures $delays $units]
        write_table [file join $folder trim_steps.csv] [table $delays $units]
    } message]} {
        puts stderr "Error: trim steps: $message"
        exit 1
    }
    puts [join [report $figures] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trim::main
}
