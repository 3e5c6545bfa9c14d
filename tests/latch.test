package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches latch_bench.tcl]
set cases [file join $root tests cases latch]

proc checked {name} {
    global cases
    latch::check [file join $cases $name]
}

proc failures {name} {
    lindex [checked $name] 1
}

test latch-clean "a clean log gives every code and no failure" -body {
    checked clean.txt
} -result {{first_decided_code 2 first_start_fell_code 2 first_both_fell_code 2 first_grants_least_v 1.15 second_decided_code 4 second_stop_fell_code 4 second_start_fell_code 4 second_grants_least_v 1.15 pulse_decided_code 3 pulse_pulse_ended_code 3 pulse_start_fell_code 3 pulse_grants_least_v 1.15 pulse_slack_least_ps 640.0 pulse_slack_latch 3} {}}

test latch-report "codes are printed as figures" -body {
    lrange [latch::report [lindex [checked clean.txt] 0]] 0 1
} -result {{first_decided_code = 2} {first_start_fell_code = 2}}

test latch-edges "codes of a single one and of a single zero pass" -body {
    failures edges.txt
} -result {}

test latch-held-changed "a code that changes after START falls fails" -body {
    failures held_changed.txt
} -result {{first: Q reads 010000 (code 1) after start_fell, and 110000 at the decision}}

test latch-all-ones "a decided code of all ones fails" -body {
    failures all_ones.txt
} -result {{second: the decided code 6 (111111) does not hold both ones and zeros}}

test latch-all-zeros "a decided code of all zeros fails" -body {
    failures all_zeros.txt
} -result {{pulse: the decided code 0 (000000) does not hold both ones and zeros}}

test latch-equal-first "a second conversion that repeats the first fails" -body {
    failures equal_first.txt
} -result {{second: the decided bits 110000 repeat those of first}}

test latch-equal-last "a pulse conversion that repeats the second fails" -body {
    failures equal_last.txt
} -result {{pulse: the decided bits 111100 repeat those of second}}

test latch-off-target "a decided code off the code its input was chosen for fails" -body {
    failures off_target.txt
} -result {{pulse: the decided code is 5 (111110), and its input was chosen for 3}}

test latch-high-inside "Q just above 0.8 of the supply reads 1" -body {
    failures high_inside.txt
} -result {}

test latch-high-past "Q just below 0.8 of the supply reads neither level" -body {
    failures high_past.txt
} -result {{first_start_fell: Q1 is at 0.95 V, which is neither level}}

test latch-low-inside "Q just below 0.2 of the supply reads 0" -body {
    failures low_inside.txt
} -result {}

test latch-low-past "Q just above 0.2 of the supply reads neither level" -body {
    failures low_past.txt
} -result {{second_stop_fell: Q5 is at 0.25 V, which is neither level}}

test latch-missing "a missing reading is an error" -body {
    checked missing.txt
} -returnCodes error -result "missing.txt: no line pulse_start_fell_q2 = value"

test latch-garbled "a garbled reading is an error" -body {
    checked garbled.txt
} -returnCodes error -result "garbled.txt: second_decided_q3 = 1.2V is no number"

test latch-fraction "a latch count that is no whole number is an error" -body {
    checked latches_fraction.txt
} -returnCodes error -result "latches = 5.5 is no whole number"

test latch-error-line "an error line of the deck is an error" -body {
    checked error.txt
} -returnCodes error -result "error.txt: Error: latch bench: Q1 found no transition within 40 transients"

test latch-no-log "a missing log is an error" -body {
    checked no_such.txt
} -returnCodes error -match glob -result "no simulation log *no_such.txt"

# the values of the clean log, with some replaced
proc values {args} {
    global cases
    set channel [open [file join $cases clean.txt]]
    set log [read $channel]
    close $channel
    dict merge [cusvern::runner::parse $log [latch::expected 6 3] clean.txt] $args
}

test latch-balance-inside "grants just over 0.6 VDD apart at the capture edge pass" -body {
    failures balance_inside.txt
} -result {}

test latch-balance-past "grants just under 0.6 VDD apart at the capture edge are a decision at balance, which fails" -body {
    failures balance_past.txt
} -result {{second: latch 4 decided at balance, its grants 0.719 V apart at its capture edge, below 0.6 VDD}}

test latch-balance-least "the least grant distance of a conversion in either order of the latches" -body {
    list [lrange [latch::grants [values first_grants_q1 0.9 first_grants_q4 1.0] first 6 1.2] 0 0] \
        [lrange [latch::grants [values first_grants_q1 1.0 first_grants_q4 0.9] first 6 1.2] 0 0]
} -result {0.9 0.9}

test latch-balance-two "two latches at balance in one conversion fail each" -body {
    llength [lindex [latch::grants [values pulse_grants_q0 0.1 pulse_grants_q5 0.2] pulse 6 1.2] 1]
} -result 2

test latch-balance-supply "the balance fraction is taken of the corner's supply" -body {
    list [llength [lindex [latch::judge [values vdd 1.08 second_grants_q2 0.649]] 1]] \
        [llength [lindex [latch::judge [values vdd 1.08 second_grants_q2 0.647]] 1]]
} -result {0 1}

test latch-grants-missing "a missing grant distance is an error" -body {
    checked grants_missing.txt
} -returnCodes error -result "grants_missing.txt: no line pulse_grants_q5 = value"

test latch-grants-garbled "a garbled grant distance is an error" -body {
    checked grants_garbled.txt
} -returnCodes error -result "grants_garbled.txt: first_grants_q2 = 1.1V is no number"

test latch-grants-negative "a negative grant distance is an error" -body {
    checked grants_negative.txt
} -returnCodes error -result "first_grants_q1 = -0.05 is negative"

test latch-slack-inside "a pulse that outlasts a capture edge by just over 0 passes" -body {
    failures slack_inside.txt
} -result {}

test latch-slack-past "a pulse that ends just before the capture edge of a latch of data first fails" -body {
    failures slack_past.txt
} -result {{pulse: the STOP pulse ends at latch 4 0.01 ps before its capture node rises}}

test latch-slack-zero "a pulse that ends exactly at the capture edge fails" -body {
    lindex [latch::pulse_rule [values pulse_slack_q5 0] 6] 1
} -result {{pulse: the STOP pulse ends at latch 5 0.00 ps before its capture node rises}}

test latch-slack-least "the least slack and its latch in either order of the latches" -body {
    list [lindex [latch::pulse_rule [values pulse_slack_q3 300 pulse_slack_q5 200] 6] 0] \
        [lindex [latch::pulse_rule [values pulse_slack_q3 200 pulse_slack_q5 300] 6] 0]
} -result {{200 5} {200 3}}

test latch-slack-missing "a missing slack of a latch of data first is an error" -body {
    checked slack_missing.txt
} -returnCodes error -result "slack_missing.txt: no line pulse_slack_q5 = value"

test latch-slack-data-first "only the latches of data first need a slack" -body {
    latch::expected 6 4
} -match glob -result "latches vdd stage_delay_ps pulse_narrowest_ps pulse_width_ps pulse_least_4_ps pulse_slack_q4 pulse_least_5_ps pulse_slack_q5 first_target *"

test latch-width-inside "a pulse just wider than the narrowest and one stage delay passes" -body {
    failures width_inside.txt
} -result {}

test latch-width-past "a pulse just narrower than the narrowest and one stage delay fails" -body {
    failures width_past.txt
} -result {{pulse: the STOP pulse is 104.99 ps wide, below the 105.00 ps of the narrowest and the margin}}

test latch-width-margin-past "where no width binds, a pulse just narrower than one stage delay fails" -body {
    failures width_margin_past.txt
} -result {{pulse: the STOP pulse is 64.99 ps wide, below the 65.00 ps of the narrowest and the margin}}

test latch-width-margin-inside "where no width binds, a pulse of one stage delay passes" -body {
    lindex [latch::pulse_rule [values pulse_least_3_ps -0.01 pulse_narrowest_ps -0.01 pulse_width_ps 65] 6] 1
} -result {}

test latch-width-zero-past "a narrowest pulse just above zero adds to the margin" -body {
    lindex [latch::pulse_rule [values pulse_least_3_ps 0.01 pulse_narrowest_ps 0.01 pulse_width_ps 65] 6] 1
} -result {{pulse: the STOP pulse is 65.00 ps wide, below the 65.01 ps of the narrowest and the margin}}

test latch-narrowest-order "the narrowest pulse is the greatest least width in either order of the latches" -body {
    list [lindex [latch::pulse_rule [values pulse_least_3_ps 10 pulse_least_5_ps 20 pulse_narrowest_ps 20 pulse_width_ps 85] 6] 1] \
        [lindex [latch::pulse_rule [values pulse_least_3_ps 20 pulse_least_5_ps 10 pulse_narrowest_ps 20 pulse_width_ps 85] 6] 1]
} -result {{} {}}

test latch-narrowest-wrong "a narrowest pulse that is not the greatest least width is an error" -body {
    latch::pulse_rule [values pulse_least_3_ps 10 pulse_least_5_ps 20 pulse_narrowest_ps 10 pulse_width_ps 85] 6
} -returnCodes error -result "pulse_narrowest_ps = 10 is not the greatest least width, 20"

test latch-narrowest-missing "a missing least width of a latch of data first is an error" -body {
    checked least_missing.txt
} -returnCodes error -result "least_missing.txt: no line pulse_least_4_ps = value"

test latch-width-delay "a stage delay that is not positive is an error" -body {
    latch::pulse_rule [values stage_delay_ps 0] 6
} -returnCodes error -result "stage_delay_ps = 0 is not positive"

test latch-pulse-target-outside "a pulse target outside the line is an error" -body {
    set path [file join [temporaryDirectory] latch_target.txt]
    set channel [open $path w]
    puts $channel [string map {"pulse_target = 3" "pulse_target = 7"} [read [set source [open [file join $cases clean.txt]]]]]
    close $source
    close $channel
    latch::check $path
} -cleanup {
    file delete -force $path
} -returnCodes error -result "pulse_target = 7 lies outside a line of 6 latches"

test latch-main-fails "the command prints an error line and exits 1 on a failed case" -body {
    set output [exec tclsh [file join $root benches latch_codes.tcl] [file join $cases held_changed.txt] 2>@1]
} -returnCodes error -match glob -result "*first_start_fell_code = 1*\nError: latch codes: first: Q reads 010000*"

test latch-main-passes "the command prints the codes and exits 0" -body {
    lindex [split [exec tclsh [file join $root benches latch_codes.tcl] [file join $cases clean.txt]] \n] end
} -result "pulse_slack_latch = 3"

test latch-corners "the kit and every corner of a limits file, in order" -body {
    latch::corners [file join $cases limits_two.toml]
} -result {ihp-sg13g2 {{name tt process tt vdd 1.2 temp 27} {name slow process ss vdd 1.08 temp 125}}}

test latch-corners-project "the project's limits file gives six corners" -body {
    lmap corner [lindex [latch::corners [file join $root signoff tdc16.limits.toml]] 1] {dict get $corner name}
} -result {tt slow fast fast_hot sf fs}

test latch-corners-missing "a missing limits file is an error" -body {
    latch::corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result "no limits file *"

test latch-corners-no-kit "a limits file without a kit is an error" -body {
    latch::corners [file join $cases limits_no_kit.toml]
} -returnCodes error -result "limits_no_kit.toml names no kit"

test latch-corners-none "a limits file without a corner is an error" -body {
    latch::corners [file join $cases limits_no_corner.toml]
} -returnCodes error -result "limits_no_corner.toml holds no corner"

test latch-corners-no-temp "a corner without a temperature is an error" -body {
    latch::corners [file join $cases limits_no_temp.toml]
} -returnCodes error -result "a corner of limits_no_temp.toml has no temp"

test latch-corners-garbled "a supply that is no number is an error" -body {
    latch::corners [file join $cases limits_garbled.toml]
} -returnCodes error -result {limits_garbled.toml line 13 gives vdd as "low", which is no number}

test latch-corners-unknown "a corner key that the bench does not apply is an error" -body {
    latch::corners [file join $cases limits_unknown_key.toml]
} -returnCodes error -result "limits_unknown_key.toml line 9 sets res in a corner, which the latch bench does not apply"

test latch-corners-twice "a corner named twice is an error" -body {
    latch::corners [file join $cases limits_twice.toml]
} -returnCodes error -result "limits_twice.toml names the corner tt twice"

test latch-corners-key-twice "a key set twice in one corner is an error" -body {
    latch::corners [file join $cases limits_key_twice.toml]
} -returnCodes error -result "limits_key_twice.toml line 13 sets process twice in one corner"

# deck of the committed netlists, written without simulating, or of another
# latch netlist
proc deck_text {{latch ""}} {
    global root
    set corner {name tt process tt vdd 1.2 temp 27}
    set netlists [file join $root build netlist]
    if {$latch eq ""} {
        set latch [file join $netlists tdc_latch.spice]
    }
    latch::deck $corner [file join $netlists tdc_stage.spice] $latch ihp-sg13g2
}

test latch-deck-line "a driver, five stages and a latch on each of the six node pairs, captured by clock node k+2" -body {
    set text [deck_text]
    set captured {}
    foreach {-> index node} [regexp -all -inline -line {^xlatch([0-5]) clock\1 data\1 clock(\d) q\1 vdd 0 tdc_latch$} $text] {
        lappend captured [expr {$node - $index}]
    }
    list [regexp -all -line {^xdriver start clock0 stop data0 } $text] \
        [regexp -all -line {^xstage[1-5] clock[0-4] clock[1-5] data[0-4] data[1-5] } $text] $captured
} -result {1 5 {2 2 2 2 2 2}}

test latch-deck-capture-elements "two clock elements follow the last stage, data input at VSS and every enable at VDD" -body {
    set text [regsub -all {\n\+} [deck_text] ""]
    set lines [regexp -all -inline -line {^xclock[0-9]+ .*$} $text]
    list [llength $lines] {*}[lmap line $lines {
        set words [split $line " "]
        list [lrange $words 0 4] [lsort -unique [lrange $words 5 end-3]] [lrange $words end-1 end]
    }]
} -result {2 {{xclock6 clock5 clock6 0 data6} vdd {0 tdc_stage}} {{xclock7 clock6 clock7 0 data7} vdd {0 tdc_stage}}}

test latch-deck-readings "the decision is read after the capture node rises, START's fall after it reaches the capture node" -body {
    set text [deck_text]
    list [regexp -line {^let capture_rise_3 = clock_rise_5$} $text] [regexp -line {^let capture_fall_3 = clock_fall_5$} $text] \
        [regexp -line {^let first_decided_3 = begin_first \+ capture_rise_3 \+ read_after$} $text] \
        [regexp -line {^let second_start_fell_3 = fall_start_second \+ capture_fall_3 \+ read_event$} $text] \
        [regexp -line {^let second_stop_fell_3 = fall_stop_second \+ data_fall_3 \+ read_event$} $text]
} -result {1 1 1 1 1}

test latch-deck-grants "the grants of each latch are read at the mid-supply rise of its capture node in each conversion" -body {
    set text [deck_text]
    regexp {meas tran capture_at when v\(clock6\)=\$&half rise=3 > /dev/null\n(?:[^\n]*\n){6}meas tran grant_one find v\(xlatch4.g1\) at=\$&capture_at[^\n]*\nmeas tran grant_two find v\(xlatch4.g2\)} $text
} -result 1

test latch-deck-pulse "the narrow pulse is the narrowest of the latches of data first and one stage delay" -body {
    set text [deck_text]
    list [regexp -all -line {^let pulse_least_([0-9]) = capture_rise_\1 - data_fall_\1 - input_pulse$} $text] \
        [regexp -line {^let pulse_width = 1\*stage_delay$} $text] \
        [regexp -line {^  let pulse_width = pulse_narrowest \+ 1\*stage_delay$} $text] \
        [regexp -all -line {^echo "pulse_slack_q[3-5] = } $text]
} -result {3 1 1 3}

test latch-deck-no-capture "a latch netlist without the capture clock K is an error" -body {
    deck_text [file join $cases latch_no_k.spice]
} -returnCodes error -result "tdc_latch has no port K"

test latch-deck-unknown-port "a latch netlist with a port that the bench does not know is an error" -body {
    deck_text [file join $cases latch_extra_port.spice]
} -returnCodes error -result "tdc_latch has a port R that the latch bench does not know"

test latch-deck-port-order "the latch's nets follow its own port order" -body {
    regexp -inline -line {^xlatch2 .*$} [deck_text [file join $cases latch_reordered.spice]]
} -result {{xlatch2 q2 clock4 clock2 data2 0 vdd tdc_latch}}

test latch-deck-port-case "the latch's ports are matched whatever their case" -body {
    regexp -inline -line {^xlatch2 .*$} [deck_text [file join $cases latch_lower_case.spice]]
} -result {{xlatch2 clock2 data2 clock4 q2 vdd 0 tdc_latch}}

test latch-deck-no-latch "a latch netlist that holds no tdc_latch is an error" -body {
    deck_text [file join $cases latch_other_cell.spice]
} -returnCodes error -match glob -result "*latch_other_cell.spice holds no subcircuit tdc_latch"

test latch-deck-latch-missing "a missing latch netlist is an error" -body {
    deck_text [file join $cases no_such.spice]
} -returnCodes error -match glob -result "no netlist at *no_such.spice*"

test latch-deck-sources "four conversions in series on each line" -body {
    regexp -all -line {^v(start|stop)[1-4] } [deck_text]
} -result 8

test latch-deck-kept "every vector that let sets is created before the first transient" -body {
    set lines [split [deck_text] \n]
    set first [lsearch -regexp $lines {^\s*tran }]
    set declared [lmap line [lrange $lines 0 $first] {
        if {![regexp {^let (\w+) = 0$} $line -> name]} continue
        set name
    }]
    set late {}
    foreach line [lrange $lines $first end] {
        if {[regexp {^\s*let (\w+) =} $line -> name] && $name ni $declared
                && ![regexp -line "^\\s*meas tran $name " [join $lines \n]]} {
            lappend late $name
        }
    }
    lsort -unique $late
} -result {}

test latch-deck-target "a target code without zeros is an error" -setup {
    set saved $latch::targets
    set latch::targets {first 2 second 6 pulse 3}
} -body {
    deck_text
} -cleanup {
    set latch::targets $saved
} -returnCodes error -result "the second conversion asks for code 6, which holds no ones or no zeros on 6 latches"

test latch-deck-code "the line's stages have their first six clock lines at VSS and every other line at VDD" -body {
    set line [lindex [regexp -all -inline {xstage1 [^\n]*tdc_stage} [regsub -all {\n\+} [deck_text] ""]] 0]
    set enables [lrange [split $line " "] 5 end-3]
    list [llength [lsearch -all -exact $enables 0]] [lsearch -exact $enables 0] [llength [lsearch -all -exact $enables vdd]]
} -result [list 6 [expr {[cusvern::bench::bank_size [cusvern::bench::ports [file join $root build netlist tdc_stage.spice] tdc_stage]] - 6}] \
    [expr {2 * [cusvern::bench::bank_size [cusvern::bench::ports [file join $root build netlist tdc_stage.spice] tdc_stage]] - 6}]]

test latch-deck-short-bank "a bank narrower than the line's code is an error" -setup {
    set saved $latch::code
    set latch::code 99
} -body {
    deck_text
} -cleanup {
    set latch::code $saved
} -returnCodes error -match glob -result "the stage has * units a bank, the line's code 99 needs more"

cleanupTests
