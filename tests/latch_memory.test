package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches latch_memory.tcl]
set cases [file join $root tests cases latch_memory]

# the figures of one search, with some replaced
proc search {args} {
    dict merge {threshold_ps 36.5 source_threshold_ps 42.0 energy_low_fj 14.0 energy_high_fj 12.5 energy_together_fj 14.8
        energy_below_fj 15.0 energy_above_fj 14.5 energy_balance_fj 22.0 vdd 1.2 transients 19} $args
}

# four searches alike, then the changes given as search and figures
proc searches {args} {
    set results [dict create]
    foreach name [memory::searches] {
        dict set results $name [search]
    }
    foreach {name figures} $args {
        dict set results $name [dict merge [dict get $results $name] $figures]
    }
    return $results
}

proc judged {args} {
    lassign [memory::judge [searches {*}$args]] figures failures
    list [format %.3f [dict get $figures memory_ps]] [format %.2f [dict get $figures energy_fj]] [llength $failures]
}

# a run folder with a log from the cases and an exit status
proc folder {log {status 0}} {
    global cases
    set place [file join [temporaryDirectory] latch_memory_case]
    file delete -force $place
    file mkdir $place
    file copy [file join $cases $log] [file join $place run.log]
    set file [open [file join $place status] w]
    puts $file $status
    close $file
    return $place
}

test memory-alike "four equal thresholds and draws inside the limit pass" -body {
    judged
} -result {0.000 15.00 0}

test memory-inside "a threshold moved by just under 0.5 ps passes" -body {
    judged pause_0 {threshold_ps 36.999}
} -result {0.499 15.00 0}

test memory-past "a threshold moved by just over 0.5 ps fails" -body {
    judged pause_0 {threshold_ps 37.001}
} -result {0.501 15.00 1}

test memory-past-down "a run threshold below the others by just over 0.5 ps fails" -body {
    judged run_1 {threshold_ps 35.999}
} -result {0.501 15.00 1}

test memory-spread-order "the spread is the greatest less the least, in either order of the searches" -body {
    list [judged run_0 {threshold_ps 36.7} pause_1 {threshold_ps 36.3}] \
        [judged run_0 {threshold_ps 36.3} pause_1 {threshold_ps 36.7}]
} -result {{0.400 15.00 0} {0.400 15.00 0}}

test energy-inside "a decision of just under 25 fJ passes" -body {
    judged run_1 {energy_high_fj 24.99}
} -result {0.000 24.99 0}

test energy-past "a decision of just over 25 fJ fails" -body {
    judged run_1 {energy_high_fj 25.01}
} -result {0.000 25.01 1}

test energy-past-near "a decision one LSB from the threshold of just over 25 fJ fails" -body {
    judged pause_0 {energy_below_fj 25.01}
} -result {0.000 25.01 1}

test energy-together-inside "a decision with START and STOP together of just under 25 fJ passes" -body {
    judged pause_1 {energy_together_fj 24.99}
} -result {0.000 24.99 0}

test energy-together-past "a decision with START and STOP together of just over 25 fJ fails, and is named" -body {
    lassign [memory::judge [searches run_0 {energy_together_fj 25.01}]] figures failures
    list [dict get $figures energy_at] $failures
} -result {{run_0 together} {{a decision draws 25.01 fJ (run_0 together), above 25 fJ}}}

test energy-together-greatest "the greatest draw with START and STOP together in either order of the searches" -body {
    list [dict get [lindex [memory::judge [searches run_0 {energy_together_fj 16.0} pause_1 {energy_together_fj 15.0}]] 0] energy_together_fj] \
        [dict get [lindex [memory::judge [searches run_0 {energy_together_fj 15.0} pause_1 {energy_together_fj 16.0}]] 0] energy_together_fj]
} -result {16.0 16.0}

test energy-together-missing "a search without its draw with START and STOP together is an error" -body {
    set results [searches]
    dict set results pause_0 [dict remove [dict get $results pause_0] energy_together_fj]
    memory::judge $results
} -returnCodes error -result "the search pause_0 gives no energy_together_fj"

test energy-greatest "the greatest draw is kept in either order, and named" -body {
    set first [memory::judge [searches run_0 {energy_low_fj 18.0} pause_1 {energy_above_fj 17.0}]]
    set second [memory::judge [searches run_0 {energy_low_fj 17.0} pause_1 {energy_above_fj 18.0}]]
    list [dict get [lindex $first 0] energy_fj] [dict get [lindex $first 0] energy_at] \
        [dict get [lindex $second 0] energy_fj] [dict get [lindex $second 0] energy_at]
} -result {18.0 {run_0 low} 18.0 {pause_1 above}}

test energy-balance-read "a draw at balance above 25 fJ is read and does not fail" -body {
    lassign [memory::judge [searches run_0 {energy_balance_fj 40.0}]] figures failures
    list [dict get $figures energy_balance_fj] [llength $failures]
} -result {40.0 0}

test energy-alone-inside "a corner of the energy alone passes just under 25 fJ" -body {
    lassign [memory::judge_energy [searches run_0 {energy_high_fj 24.99}]] figures failures
    list [dict get $figures energy_fj] [llength $failures]
} -result {24.99 0}

test energy-alone-past "a corner of the energy alone fails just over 25 fJ" -body {
    lassign [memory::judge_energy [searches run_1 {energy_low_fj 25.01}]] figures failures
    list [dict get $figures energy_fj] [llength $failures]
} -result {25.01 1}

test energy-alone-together-past "a corner of the energy alone fails just over 25 fJ with START and STOP together" -body {
    lassign [memory::judge_energy [searches run_1 {energy_together_fj 25.01}]] figures failures
    list [dict get $figures energy_fj] [dict get $figures energy_at] [dict get $figures energy_together_fj] [llength $failures]
} -result {25.01 {run_1 together} 25.01 1}

test energy-alone-together-order "the greatest draw with START and STOP together at a corner of the energy alone, in either order" -body {
    list [dict get [lindex [memory::judge_energy [searches run_0 {energy_together_fj 16.0} run_1 {energy_together_fj 15.0}]] 0] energy_together_fj] \
        [dict get [lindex [memory::judge_energy [searches run_0 {energy_together_fj 15.0} run_1 {energy_together_fj 16.0}]] 0] energy_together_fj]
} -result {16.0 16.0}

test energy-alone-order "the greatest draw of a corner of the energy alone, in either order" -body {
    list [dict get [lindex [memory::judge_energy [searches run_0 {energy_low_fj 16.0} run_1 {energy_high_fj 15.0}]] 0] energy_at] \
        [dict get [lindex [memory::judge_energy [searches run_0 {energy_low_fj 15.0} run_1 {energy_high_fj 16.0}]] 0] energy_at]
} -result {{run_0 low} {run_1 high}}

test energy-alone-garbled "a garbled draw at a corner of the energy alone is an error" -body {
    memory::judge_energy [searches run_1 {energy_high_fj nan}]
} -returnCodes error -result "the search run_1 gives energy_high_fj as nan"

test energy-alone-log "a log of the ends alone gives the two draws" -body {
    dict get [cusvern::runner::result [folder ends.txt] [memory::expected 1]] energy_high_fj
} -result 12.5102

test energy-alone-log-missing "a log of the ends without one draw is an error" -body {
    cusvern::runner::result [folder ends_missing.txt] [memory::expected 1]
} -returnCodes error -match glob -result "*no line energy_low_fj = value"

test energy-alone-log-no-together "a log of the ends without the draw with START and STOP together is an error" -body {
    cusvern::runner::result [folder ends_no_together.txt] [memory::expected 1]
} -returnCodes error -match glob -result "*no line energy_together_fj = value"

test memory-log-no-together "a search log without the draw with START and STOP together is an error" -body {
    cusvern::runner::result [folder no_together.txt] [memory::expected]
} -returnCodes error -match glob -result "*no line energy_together_fj = value"

test memory-search-missing "a corner without one of its searches is an error" -body {
    memory::judge [dict remove [searches] pause_1]
} -returnCodes error -result "no result of the search pause_1"

test memory-figure-missing "a search without a figure is an error" -body {

    set results [searches]
    dict set results run_0 [dict remove [dict get $results run_0] energy_below_fj]
    memory::judge $results
} -returnCodes error -result "the search run_0 gives no energy_below_fj"

test memory-figure-garbled "a figure that is no number is an error" -body {
    memory::judge [searches run_1 {threshold_ps 36.5ps}]
} -returnCodes error -result "the search run_1 gives threshold_ps as 36.5ps"

test memory-log-clean "a log of a search gives its figures" -body {
    dict get [cusvern::runner::result [folder clean.txt] [memory::expected]] threshold_ps
} -result 36.5305

test memory-log-garbled "a garbled figure in a log is an error" -body {
    cusvern::runner::result [folder garbled.txt] [memory::expected]
} -returnCodes error -match glob -result "*energy_above_fj = 14.2ps is no number"

test memory-log-missing "a log without the threshold is an error" -body {
    cusvern::runner::result [folder missing.txt] [memory::expected]
} -returnCodes error -match glob -result "*no line threshold_ps = value"

test memory-log-failed "a search that ngspice ended with an error status is an error" -body {
    cusvern::runner::result [folder clean.txt 1] [memory::expected]
} -returnCodes error -match glob -result "*ngspice exited with '1'*"

test memory-corners "searches at the limits file's corners, the energy alone at the spec's other points" -body {
    lassign [memory::corners [file join $root spec tdc16.spec] [file join $root signoff tdc16.limits.toml]] kit searched energy
    list $kit [lmap corner $searched {dict get $corner name}] [lmap corner $energy {dict get $corner name}]
} -result {ihp-sg13g2 {tt slow fast fast_hot sf fs} {ss_cold sf_cold sf_hot fs_cold fs_hot}}

test memory-corners-kit "a spec of another kit than the limits file's is an error" -body {
    memory::corners [file join $cases spec_other_kit.spec] [file join $root signoff tdc16.limits.toml]
} -returnCodes error -match glob -result "*nokit*"

test memory-corners-missing "a missing limits file is an error" -body {
    memory::corners [file join $root spec tdc16.spec] [file join $cases no_such.toml]
} -returnCodes error -match glob -result "*"

# deck of the committed netlists, written without simulating
proc deck_text {search} {
    global root
    set corner {name tt process tt vdd 1.2 temp 27}
    set netlists [file join $root build netlist]
    memory::deck $corner $search [file join $netlists tdc_stage.spice] [file join $netlists tdc_latch.spice] ihp-sg13g2
}

test memory-deck-gap "the searched conversion starts 1 ns or 1 us after the leading one fell" -body {
    lmap search {run_1 pause_1} {
        lindex [regexp -all -inline -line {^let begin_test = (\S+)$} [deck_text $search]] end
    }
} -result [list [expr {300 + 40 + 1500 + 200 + 1000}] [expr {300 + 40 + 1500 + 200 + 1000000}]]

test memory-deck-lead "a leading decision of 0 puts STOP ahead of START, one of 1 behind" -body {
    lmap search {run_0 run_1} {
        lindex [regexp -all -inline -line {^let lead_delay = (\S+)$} [deck_text $search]] end
    }
} -result {-200 200}

test memory-deck-capture "two clock elements after the load, and the latch captured by the first of them" -body {
    set text [regsub -all {\n\+} [deck_text run_0] ""]
    list [regexp -all -inline -line {^xcapture\S* \S+ \S+ \S+ \S+} $text] [regexp -inline -line {^xlatch .*$} $text]
} -result {{{xcapture clock_next clock_capture 0 data_capture} {xcapture_next clock_capture clock_capture_next 0 data_capture_next}} {{xlatch clock data clock_capture q vdd_latch 0 tdc_latch}}}

test memory-deck-port-order "the latch's nets follow its own port order" -body {
    global root
    set corner {name tt process tt vdd 1.2 temp 27}
    set text [memory::deck $corner run_0 [file join $root build netlist tdc_stage.spice] \
        [file join $root tests cases latch latch_reordered.spice] ihp-sg13g2]
    regexp -inline -line {^xlatch .*$} $text
} -result {{xlatch q clock_capture clock data 0 vdd_latch tdc_latch}}

test memory-deck-no-capture "a latch netlist without the capture clock K is an error" -body {
    global root
    set corner {name tt process tt vdd 1.2 temp 27}
    memory::deck $corner run_0 [file join $root build netlist tdc_stage.spice] [file join $root tests cases latch latch_no_k.spice] ihp-sg13g2
} -returnCodes error -result "tdc_latch has no port K"

test memory-deck-together "every search and every deck of the ends reads a decision with STOP beside START" -body {
    list [regexp -all -line {^let energy_together = energy$} [deck_text pause_1]] \
        [regexp -all -line {^echo "energy_together_fj = } [deck_text pause_1]] \
        [regexp -all -line {^echo "energy_together_fj = } [memory::deck {name ss_cold process ss vdd 1.08 temp -40} run_0 \
            [file join $root build netlist tdc_stage.spice] [file join $root build netlist tdc_latch.spice] ihp-sg13g2 1]]
} -result {1 1 1}

test memory-deck-window "the energy window opens before the first edge at the latch and ends 2.5 ns after the later source fell and the bracket" -body {
    set text [deck_text run_1]
    list [regexp -line {^meas tran charge integ i\(vlatch\) from=\$window_begin_at to=\$end_at } $text] \
        [regexp -line {^let window_begin_s = window_begin_s - 100e-12$} $text] \
        [lindex [regexp -all -inline -line {^let end = (\S+)$} $text] end] \
        [lindex [regexp -all -inline -line {^let begin_test = (\S+)$} $text] end]
} -result [list 1 1 [expr {300 + 40 + 1500 + 200 + 1000 + 40 + 1500 + 200 + 2500}] [expr {300 + 40 + 1500 + 200 + 1000}]]

test memory-deck-window-falls "every whole transient stops when C, D or K falls less than 1.25 ns before the window ends" -body {
    set text [deck_text pause_0]
    list [regexp -all -line {^if C_fall > end_s - 1250e-12$} $text] [regexp -all -line {^if D_fall > end_s - 1250e-12$} $text] \
        [regexp -all -line {^if K_fall > end_s - 1250e-12$} $text] [regexp -all -line {^meas tran charge integ } $text]
} -result {6 6 6 6}

test memory-deck-grids "time points every 4 ps from the searched START edge until Q is read, and every 20 ps over the energy window" -body {
    set text [deck_text pause_1]
    list [regexp -inline -line {^vgrid .*$} $text] [regexp -inline -line {^vwindow .*$} $text]
} -result [list [list "vgrid grid 0 pulse(0 1 [expr {300 + 40 + 1500 + 200 + 1000000 - 40}]p 4p 4p 4p 12p [expr {int(ceil(880 / 12.0)) + 1}])"] \
    [list "vwindow window 0 pulse(0 1 [expr {300 + 40 + 1500 + 200 + 1000000 - 240}]p 20p 20p 20p 60p [expr {int(ceil((240 + 40 + 1500 + 200 + 2500) / 60.0)) + 1}])"]]

test memory-deck-unknown "an unknown search is an error" -body {
    deck_text slow_1
} -returnCodes error -result "no search slow_1"

test memory-deck-kept "every vector that let sets is created before the first transient" -body {
    set lines [split [deck_text pause_0] \n]
    set first [lsearch -regexp $lines {^\s*tran }]
    set declared [lmap line [lrange $lines 0 $first] {
        if {![regexp {^let (\w+) = 0$} $line -> name]} continue
        set name
    }]
    set late {}
    foreach line [lrange $lines $first end] {
        if {[regexp {^\s*let (\w+)(\[\d+\])? =} $line -> name] && $name ni $declared
                && ![regexp -line "^\\s*meas tran $name " [join $lines \n]]} {
            lappend late $name
        }
    }
    lsort -unique $late
} -result {}

test memory-main-usage "the command without its five arguments exits 1" -body {
    memory::main {a b}
} -result 1 -errorOutput "usage: tclsh benches/latch_memory.tcl SPEC LIMITS STAGE_NETLIST LATCH_NETLIST FOLDER \[CORNER ...\]\n"

test memory-main-corner "an unknown corner stops the command before any run" -body {
    set folder [file join [temporaryDirectory] latch_memory_corner]
    set netlists [file join $root build netlist]
    set code [memory::main [list [file join $root spec tdc16.spec] [file join $root signoff tdc16.limits.toml] \
        [file join $netlists tdc_stage.spice] [file join $netlists tdc_latch.spice] $folder nokit_corner]]
    list $code [file exists $folder]
} -result {1 0} -output "Error: latch memory bench: no corner nokit_corner, only tt, slow, fast, fast_hot, sf, fs, ss_cold, sf_cold, sf_hot, fs_cold, fs_hot\n"

file delete -force [file join [temporaryDirectory] latch_memory_case]
cleanupTests
