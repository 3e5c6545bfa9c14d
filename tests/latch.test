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
} -result {{first_decided_code 2 first_start_fell_code 2 first_both_fell_code 2 second_decided_code 4 second_stop_fell_code 4 second_start_fell_code 4 pulse_decided_code 3 pulse_pulse_ended_code 3 pulse_start_fell_code 3} {}}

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

test latch-main-fails "the command prints an error line and exits 1 on a failed case" -body {
    set output [exec tclsh [file join $root benches latch_codes.tcl] [file join $cases held_changed.txt] 2>@1]
} -returnCodes error -match glob -result "*first_start_fell_code = 1*\nError: latch codes: first: Q reads 010000*"

test latch-main-passes "the command prints the codes and exits 0" -body {
    lindex [split [exec tclsh [file join $root benches latch_codes.tcl] [file join $cases clean.txt]] \n] end
} -result "pulse_start_fell_code = 3"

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

# deck of the committed netlists, written without simulating
proc deck_text {} {
    global root
    set corner {name tt process tt vdd 1.2 temp 27}
    set netlists [file join $root build netlist]
    latch::deck $corner [file join $netlists tdc_stage.spice] [file join $netlists tdc_latch.spice] ihp-sg13g2
}

test latch-deck-line "a driver, five stages and a latch on each of the six node pairs" -body {
    set text [deck_text]
    list [regexp -all -line {^xdriver start clock0 stop data0 } $text] \
        [regexp -all -line {^xstage[1-5] clock[0-4] clock[1-5] data[0-4] data[1-5] } $text] \
        [regexp -all -line {^xlatch[0-5] clock([0-5]) data\1 q\1 vdd 0 tdc_latch$} $text]
} -result {1 5 6}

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
