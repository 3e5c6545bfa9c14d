package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches trim_steps.tcl]
set generator [file join $root benches trim_deck.tcl]
set committed [file join $root sizing tdc16.tcl]
set cases [file join $root tests cases trim]

proc case_delays {name} {
    trim::read_log [file join $::cases $name] 16
}

proc case_figures {name} {
    set figures [trim::figures [case_delays $name] 16]
    list [format %.9g [dict get $figures step_min_ps]] [format %.9g [dict get $figures step_max_ps]]
}

# the deck that trim_deck.tcl writes for a sizing, or the exit status and message
proc deck {sizing} {
    if {[catch {exec [info nameofexecutable] $::generator $sizing 2>@1} output options]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return $output
}

# run the post script in a folder of its own, as signoff does
proc post {{log ""} {sizing ""}} {
    close [file tempfile place]
    file delete $place
    file mkdir $place
    try {
        if {$log ne ""} {
            file copy [file join $::cases $log] [file join $place run.log]
        }
        set saved [array get ::env SIGNOFF_DIR]
        set saved_sizing [array get ::env CUSVERN_SIZING]
        set ::env(SIGNOFF_DIR) $place
        if {$sizing ne ""} {
            set ::env(CUSVERN_SIZING) [file join $::cases $sizing]
        }
        set status 0
        if {[catch {exec [info nameofexecutable] $::script 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        unset ::env(SIGNOFF_DIR)
        array unset ::env CUSVERN_SIZING
        array set ::env $saved
        array set ::env $saved_sizing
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
        puts $channel "trim_code $code clock [lindex $pair 0] data [lindex $pair 1] data_fall [lindex $pair 2]"
    }
    puts $channel "trim_code 17 clock 1.3E-10 data 1.02E-10 data_fall 1.12E-10"
    close $channel
    trim::read_log $path 16
} -cleanup {
    file delete $path
} -returnCodes error -result {code 17 lies outside -16 to 16}

proc case_widening {name} {
    set figures [trim::figures [case_delays $name] 16]
    list [format %.9g [dict get $figures widen_min_ps]] [dict get $figures least_widening]
}

test trim-widen-1 {least widening at the first code} -body {
    case_widening widen_first.txt
} -result {-2.5 -16}

test trim-widen-2 {least widening at the last code} -body {
    case_widening widen_last.txt
} -result {-2.5 16}

test trim-widen-3 {a widening just under zero is printed with its code} -body {
    lassign [post widen_below_zero.txt] status output
    list $status [lsearch -inline [split $output \n] widen_min_ps*] [lindex [split $output \n] end]
} -result {0 {widen_min_ps = -0.001} {least widening: code 5}}

test trim-widen-4 {a widening just over zero is printed with its code} -body {
    lassign [post widen_above_zero.txt] status output
    list $status [lsearch -inline [split $output \n] widen_min_ps*] [lindex [split $output \n] end]
} -result {0 {widen_min_ps = 0.001} {least widening: code -7}}

test trim-widen-5 {the step figures do not move with the falling delays} -body {
    list [case_figures widen_first.txt] [case_figures widen_below_zero.txt]
} -result {{0.995 1.108} {0.995 1.108}}

test trim-widen-fail-1 {a line without the falling delay fails} -body {
    lassign [post widen_no_fall.txt] status output table
    list $status [string match "*line 87 has no data_fall delay*" $output] [regexp {_ps =} $output] $table
} -result {1 1 0 {}}

test trim-widen-fail-2 {a falling delay that is not a number fails} -body {
    lassign [post widen_garbled.txt] status output table
    list $status [string match "*line 43 is garbled*data_fall nan*" $output] [regexp {_ps =} $output] $table
} -result {1 1 0 {}}

# decks for the committed sizing and for two other counts
foreach {label sizing} [list committed $committed three [file join $cases sizing_3.tcl] forty [file join $cases sizing_40.tcl]] {
    set units [trim::units $sizing]

    test trim-deck-$label-1 "the deck sweeps trim_n units a bank, $label sizing" -body {
        regexp -line {^\s*let units = (\d+)\s*$} [deck $sizing] -> count
        expr {$count == $units}
    } -result 1

    test trim-deck-$label-2 "the deck has one enable source a unit, $label sizing" -body {
        set text [deck $sizing]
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

    test trim-deck-$label-3 "every stage in the deck has all of its ports, $label sizing" -body {
        set text [regsub -all {\n\+} [deck $sizing] { }]
        set counts {}
        foreach line [split $text \n] {
            if {[regexp {^x\S+ (.*) tdc_stage$} $line -> ports]} {
                lappend counts [llength $ports]
            }
        }
        set expected [expr {4 + 2 * $units + 2}]
        list [llength $counts] [expr {[lsort -unique $counts] == $expected}]
    } -result {5 1}

    test trim-deck-$label-4 "the deck opens with its title and names its generator, $label sizing" -body {
        lrange [split [deck $sizing] \n] 0 1
    } -result [list "trim bench: delay of one tdc_stage over every code of both trim banks" \
        "* written by benches/trim_deck.tcl from $sizing, trim_n = $units, skew_units = [dict get [cusvern::sizing::read $sizing skew_units] skew_units]"]
}

test trim-deck-log "the post script reads the lines that the deck prints" -body {
    regexp -line {^\s*echo "(trim_code [^"]*)"$} [deck $committed] -> template
    close [file tempfile path]
    set channel [open $path w]
    for {set code -16} {$code <= 16} {incr code} {
        puts $channel [string map [list {$&code} $code {$&clock_delay} 1.2E-10 {$&data_delay} 1.1E-10 {$&data_fall} 1.15E-10] $template]
    }
    close $channel
    set figures [trim::figures [trim::read_log $path 16] 16]
    list $template [format %.9g [dict get $figures widen_min_ps]]
} -cleanup {
    file delete $path
} -result {{trim_code $&code clock $&clock_delay data $&data_delay data_fall $&data_fall} -5}

test trim-deck-fall "the sweep stops only after both outputs have fallen, with START already falling" -body {
    regexp -line {^stop when time > \$&start_fall when v\(clock_out\) < \$&released when v\(data_out\) < \$&released$} [deck $committed]
} -result 1

test trim-deck-order "the stage under test takes its enables from the top unit down" -body {
    set text [regsub -all {\n\+\s*} [deck [file join $cases sizing_3.tcl]] { }]
    regexp -line {^xdut (.*) tdc_stage$} $text -> ports
    set ports
} -result {clock_in clock_out data_in data_out tc2 tc1 tc0 td2 td1 td0 vpwr 0}

# The clock node that each latch of a deck takes as K, counted in stages
# after its own clock node, and the stages at code 0 whose data input is
# at VSS. A latch whose K is not clock node k+2, or that has no K, shows.
proc latch_clocks {text} {
    set text [regsub -all {\n\+\s*} $text { }]
    set next [dict create]
    set extra {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+) (\S+) (\S+) (\S+) \S+ (.*) \S+ 0 tdc_stage$} $line -> name in out data enables]} {
            dict set next $in $out
            if {$data eq "0" && [lsort -unique $enables] in {vpwr vdd}} {
                lappend extra $name
            }
        }
    }
    set clocks {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+) (.*) tdc_latch$} $line -> name nets]} {
            if {[llength $nets] != 6} {
                lappend clocks "$name has [llength $nets] nets"
                continue
            }
            lassign $nets clock data capture
            set node $clock
            set stages 0
            while {$node ne $capture && [dict exists $next $node] && $stages < 4} {
                set node [dict get $next $node]
                incr stages
            }
            lappend clocks [expr {$node eq $capture ? "$name k+$stages" : "$name K on $capture, no clock node after $clock"}]
        }
    }
    list $clocks $extra
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

test trim-deck-capture "every latch of the trim deck captures on clock node k+2, after two extra clock elements at code 0" -body {
    latch_clocks [deck $committed]
} -result {{{xlatch_in k+2} {xlatch_out k+2} {xlatch_next k+2} {xlatch_before k+2}} {xcapture xcapture_next}}

test trim-deck-capture-wrong "a latch on clock node k+1 or without K shows" -body {
    set text [string map {"xlatch_out clock_out data_out clock_capture sample_out" "xlatch_out clock_out data_out clock_next sample_out"
        "xlatch_next clock_next data_next clock_capture_next sample_next" "xlatch_next clock_next data_next sample_next"} [deck $committed]]
    lindex [latch_clocks $text] 0
} -result {{xlatch_in k+2} {xlatch_out k+1} {xlatch_next has 5 nets} {xlatch_before k+2}}

test trim-hand-step-capture "the hand-step deck's latch captures on clock node k+2, after two extra clock elements at code 0" -body {
    latch_clocks [read_text [file join $root benches hand_step.sp]]
} -result {{{xlatch_out k+2} {xlatch_before k+2}} {xcapture xcapture_next}}

test trim-deck-fail-1 "a sizing without skew_units writes no deck" -body {
    deck [file join $cases sizing_no_skew.tcl]
} -match glob -result "1 {Error: trim deck: *does not set skew_units}"

test trim-deck-fail-2 "a sizing of no units writes no deck" -body {
    deck [file join $cases sizing_no_units.tcl]
} -match glob -result "1 {Error: trim deck: *gives trim_n = 0, not a positive integer}"

test trim-deck-fail-3 "a missing sizing writes no deck" -body {
    deck [file join $cases no_such_sizing.tcl]
} -match glob -result "1 {Error: trim deck: no sizing file at *}"

# a bank of three units, from the sizing that CUSVERN_SIZING names
test trim-other-1 "a three-unit log gives both figures" -body {
    lassign [post clean_3.txt sizing_3.tcl] status output table
    list $status [lrange [split $output \n] 0 1] [llength [split $table \n]]
} -result {0 {{step_min_ps = 1} {step_max_ps = 1.1}} 9}

test trim-other-2 "a sixteen-unit log fails against three units" -body {
    lassign [post clean.txt sizing_3.tcl] status output table
    list $status [string match "*lies outside -3 to 3*" $output] $table
} -result {1 1 {}}

test trim-other-3 "a three-unit log fails against the committed sixteen" -body {
    lassign [post clean_3.txt] status output table
    list $status [string match "*7 of 33 codes*" $output] $table
} -result {1 1 {}}

cleanupTests
