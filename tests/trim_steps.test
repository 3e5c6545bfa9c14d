package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches trim_steps.tcl]
set deck [file join $root benches trim.sp]
set cases [file join $root tests cases trim]

proc case_delays {name} {
    trim::read_log [file join $::cases $name] 16
}

proc case_figures {name} {
    set figures [trim::figures [case_delays $name] 16]
    list [format %.9g [dict get $figures step_min_ps]] [format %.9g [dict get $figures step_max_ps]]
}

# run the post script in a folder of its own, as signoff does
proc post {{log ""}} {
    close [file tempfile place]
    file delete $place
    file mkdir $place
    try {
        if {$log ne ""} {
            file copy [file join $::cases $log] [file join $place run.log]
        }
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) $place
        set status 0
        if {[catch {exec [info nameofexecutable] $::script 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        set table ""
        if {[file exists [file join $place trim_steps.csv]]} {
            set channel [open [file join $place trim_steps.csv]]
            set table [read -nonewline $channel]
            close $channel
        }
    } finally {
        file delete -force $place
    }
    list $status $output $table
}

# a script that does not load fails here and in every test after
test trim-load-1 {the post script loads} -body {
    source $script
    info commands ::trim::read_log
} -result ::trim::read_log

test trim-clean-1 {a clean log gives both figures} -body {
    case_figures clean.txt
} -result {0.995 1.108}

test trim-clean-2 {every code of a clean log is read} -body {
    dict size [case_delays clean.txt]
} -result 33

test trim-clean-3 {the post script prints the figures and exits 0} -body {
    lassign [post clean.txt] status output
    list $status [lrange [split $output \n] 0 2]
} -result {0 {{step_min_ps = 0.995} {step_max_ps = 1.108} {skew_ps = 8.818}}}

test trim-clean-4 {the table holds both banks, code 0 to 16} -body {
    lassign [post clean.txt] status output table
    set lines [split $table \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 18] [lindex $lines end]
} -result {35 bank,units,delay_ps,step_ps clock,0,110.976, clock,1,112.08,1.104 data,0,102.158, data,16,118.201,0.997}

test trim-order-1 {codes printed in reverse give the same figures} -body {
    case_figures reversed.txt
} -result {0.995 1.108}

test trim-least-1 {least step at the first position} -body {
    case_figures min_first.txt
} -result {0.6 1}

test trim-least-2 {least step at the last position} -body {
    case_figures min_last.txt
} -result {0.6 1}

test trim-least-3 {where the least step lies} -body {
    list [dict get [trim::figures [case_delays min_first.txt] 16] least_step] \
        [dict get [trim::figures [case_delays min_last.txt] 16] least_step]
} -result {{clock 1} {data 16}}

test trim-greatest-1 {greatest step at the first position} -body {
    case_figures max_first.txt
} -result {1 2.8}

test trim-greatest-2 {greatest step at the last position} -body {
    case_figures max_last.txt
} -result {1 2.8}

test trim-greatest-3 {where the greatest step lies} -body {
    list [dict get [trim::figures [case_delays max_first.txt] 16] greatest_step] \
        [dict get [trim::figures [case_delays max_last.txt] 16] greatest_step]
} -result {{clock 1} {data 16}}

test trim-bar-1 {a step just under 0.5 ps is printed as it is} -body {
    lindex [split [lindex [post below_min.txt] 1] \n] 0
} -result {step_min_ps = 0.4999}

test trim-bar-2 {a step just over 3.0 ps is printed as it is} -body {
    lindex [split [lindex [post above_max.txt] 1] \n] 1
} -result {step_max_ps = 3.0001}

test trim-fail-1 {a missing log fails} -body {
    lassign [post] status output table
    list $status [string match "*no simulation log*" $output] [regexp {step_m(in|ax)_ps} $output] $table
} -result {1 1 0 {}}

test trim-fail-2 {a garbled line fails} -body {
    lassign [post garbled.txt] status output table
    list $status [string match "*line 91 is garbled*" $output] [regexp {step_m(in|ax)_ps} $output] $table
} -result {1 1 0 {}}

test trim-fail-3 {a delay that is not a number fails} -body {
    lassign [post garbled_value.txt] status output
    list $status [string match "*garbled*data nan*" $output] [regexp {step_m(in|ax)_ps} $output]
} -result {1 1 0}

test trim-fail-4 {a missing code fails} -body {
    lassign [post missing_code.txt] status output table
    list $status [string match "*32 of 33 codes*missing: 5" $output] [regexp {step_m(in|ax)_ps} $output] $table
} -result {1 1 0 {}}

test trim-fail-5 {a repeated code fails} -body {
    lassign [post repeated_code.txt] status output table
    list $status [string match "*code -7 is printed twice*" $output] [regexp {step_m(in|ax)_ps} $output] $table
} -result {1 1 0 {}}

test trim-fail-6 {a run cut short fails on the count of codes} -body {
    lassign [post truncated.txt] status output
    list $status [string match "*27 of 33 codes*" $output] [regexp {step_m(in|ax)_ps} $output]
} -result {1 1 0}

test trim-fail-7 {a log without codes fails} -body {
    lassign [post no_codes.txt] status output
    list $status [string match "*no trim_code line*" $output]
} -result {1 1}

test trim-fail-8 {a code outside the banks fails} -body {
    set delays [case_delays clean.txt]
    close [file tempfile path]
    set channel [open $path w]
    dict for {code pair} $delays {
        puts $channel "trim_code $code clock [lindex $pair 0] data [lindex $pair 1]"
    }
    puts $channel "trim_code 17 clock 1.3E-10 data 1.02E-10"
    close $channel
    trim::read_log $path 16
} -cleanup {
    file delete $path
} -returnCodes error -result {code 17 lies outside -16 to 16}

test trim-deck-1 {the deck sweeps trim_n units a bank} -body {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    regexp -line {^\s*let units = (\d+)\s*$} $text -> units
    expr {$units == [trim::units]}
} -result 1

test trim-deck-2 {the deck has one enable source a unit} -body {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set units [trim::units]
    set expected {}
    set found {}
    foreach bank {tc td} {
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend expected v$bank$unit
        }
        foreach {- name} [regexp -all -inline -line "^(v$bank\\d+) $bank\\d+ 0 \\{vdd\\}$" $text] {
            lappend found $name
        }
    }
    expr {[lsort $found] eq [lsort $expected]}
} -result 1

test trim-deck-3 {every stage in the deck has all of its ports} -body {
    set channel [open $deck]
    set text [regsub -all {\n\+} [read $channel] { }]
    close $channel
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+ (.*) tdc_stage$} $line -> ports]} {
            lappend counts [llength $ports]
        }
    }
    set expected [expr {4 + 2 * [trim::units] + 2}]
    list [llength $counts] [expr {[lsort -unique $counts] == $expected}]
} -result {3 1}

cleanupTests
