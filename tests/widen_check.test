package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches widen_check.tcl]
set cases [file join $root tests cases widen_check]

# exit status and output of the check on two case logs
proc check {check_log trim_log} {
    set arguments [list [file join $::cases $check_log] [file join $::cases $trim_log]]
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments 2>@1} output options]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

test widen-load-1 {the check loads} -body {
    source $script
    info commands ::widen::compare
} -result ::widen::compare

test widen-agree-1 {the tt figures agree and both are printed with their ratio} -body {
    check agree.txt trim_tt.txt
} -result {0 {code 16
widening_ps = -8.0259 (hand deck)
widen_min_ps = -8.029 (trim bench)
ratio = 0.9996}}

test widen-limit-1 {just inside 10 % above the trim figure passes} -body {
    lindex [check inside_over.txt trim_ten.txt] 0
} -result 0

test widen-limit-2 {just past 10 % above the trim figure fails} -body {
    lassign [check over_limit.txt trim_ten.txt] status output
    list $status [string match "*-11.0011*ratio = 1.1001*more than 10 %*" $output]
} -result {1 1}

test widen-limit-3 {just inside 10 % below the trim figure passes} -body {
    lindex [check inside_under.txt trim_ten.txt] 0
} -result 0

test widen-limit-4 {just past 10 % below the trim figure fails} -body {
    lassign [check under_limit.txt trim_ten.txt] status output
    list $status [string match "*-8.9991*ratio = 0.8999*more than 10 %*" $output]
} -result {1 1}

test widen-fail-1 {a hand deck at another code fails} -body {
    check other_code.txt trim_tt.txt
} -result {1 {Error: widen check: the hand deck runs code 15, but the trim bench's least widening lies at code 16}}

test widen-fail-2 {a garbled widening fails} -body {
    lassign [check garbled.txt trim_tt.txt] status output
    list $status [string match "*garbled.txt line 10 is garbled: widening_ps = -8.02x59" $output]
} -result {1 1}

test widen-fail-3 {a hand deck whose measure failed fails} -body {
    check failed_measure.txt trim_tt.txt
} -result {1 {Error: widen check: failed_measure.txt holds no code line}}

test widen-fail-4 {a trim post log without widen_min_ps fails} -body {
    check agree.txt trim_earlier.txt
} -result {1 {Error: widen check: trim_earlier.txt holds no widen_min_ps}}

test widen-fail-5 {a trim figure of zero fails} -body {
    lassign [check agree.txt trim_zero.txt] status output
    list $status [string match "*widen_min_ps is 0*" $output]
} -result {1 1}

test widen-fail-6 {a missing log fails} -body {
    lassign [check no_such.txt trim_tt.txt] status output
    list $status [string match "*no log *no_such.txt" $output]
} -result {1 1}

test widen-fail-7 {a missing argument fails} -body {
    catch {exec [info nameofexecutable] $script [file join $cases agree.txt] 2>@1} output
    set output
} -match glob -result "usage: tclsh benches/widen_check.tcl CHECK_LOG TRIM_POST_LOG*"

test widen-deck-1 {the hand deck opens with its title and prints the figures that the check reads} -body {
    set channel [open [file join $root benches widen_check.sp]]
    set text [read $channel]
    close $channel
    list [string match "widen check: *" [lindex [split $text \n] 0]] \
        [regexp -line {^echo "code = 16"$} $text] \
        [regexp -line {^echo "widening_ps = \$&widening_ps"$} $text]
} -result {1 1 1}

# the latch and extra clock element lines of a deck, continuations joined
proc capture_lines {text} {
    set text [regsub -all {\n\+\s*} $text { }]
    lmap line [split $text \n] {
        expr {[regexp {^(xlatch|xcapture)} $line] ? $line : [continue]}
    }
}

test widen-deck-2 {the hand deck holds the trim bench's latches and its two extra clock elements} -body {
    set channel [open [file join $root benches widen_check.sp]]
    set hand [capture_lines [read $channel]]
    close $channel
    set trim [capture_lines [exec [info nameofexecutable] [file join $root benches trim_deck.tcl] [file join $root sizing tdc16.tcl]]]
    list [llength $hand] [expr {[lsort $hand] eq [lsort $trim]}]
} -result {6 1}

cleanupTests
