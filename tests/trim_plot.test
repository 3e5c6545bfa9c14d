package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim_plot.tcl]
set cases [file join $root tests cases trim_plot]

test trim-plot-skew "clock units raise the skew, data units lower it" -body {
    trimplot::skew [trimplot::read_table [file join $cases small.csv]]
} -result {-2 7.5 -1 9 0 10 1 11 2 12.5}

test trim-plot-missing "a missing table is an error" -body {
    trimplot::read_table [file join $cases no_such.csv]
} -returnCodes error -match glob -result "no trim table *"

test trim-plot-garbled "a garbled row is an error" -body {
    trimplot::read_table [file join $cases garbled.csv]
} -returnCodes error -match glob -result "* line 3 is garbled: clock,one,101,1"

test trim-plot-header "a table of another kind is an error" -body {
    trimplot::read_table [file join $cases header.csv]
} -returnCodes error -match glob -result "* does not start with the trim table header"

test trim-plot-no-bank "a table without the data bank is an error" -body {
    trimplot::read_table [file join $cases no_data.csv]
} -returnCodes error -match glob -result "* holds no data row at 0 units"

test trim-plot-repeated "a repeated row is an error" -body {
    trimplot::read_table [file join $cases repeated.csv]
} -returnCodes error -match glob -result "* line 4 repeats clock at 1 units"

test trim-plot-gap "a bank with a missing count is an error" -body {
    trimplot::read_table [file join $cases gap.csv]
} -returnCodes error -match glob -result "* skips clock at 1 units"

test trim-plot-nearest-first "the nearest code is found at the start of the list" -body {
    trimplot::nearest_code {-1 9.9 0 11 1 12} 10
} -result -1

test trim-plot-nearest-last "the nearest code is found at the end of the list" -body {
    trimplot::nearest_code {-1 12 0 11 1 10.1} 10
} -result 1

test trim-plot-nearest-tie "a tie goes to the lower code in either order" -body {
    list [trimplot::nearest_code {2 10.5 3 9.5} 10] [trimplot::nearest_code {3 9.5 2 10.5} 10]
} -result {2 2}

test trim-plot-svg "one line per corner and the LSB target" -body {
    set output [file join [temporaryDirectory] trim_skew.svg]
    set small [file join $cases small.csv]
    trimplot::main [list $output 10 tt=$small slow=$small]
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    list [regexp -all {<polyline } $text] [regexp {>LSB 10 ps<} $text] [regexp {>slow<} $text]
} -result {2 1 1}

test trim-plot-bad-argument "an argument that is not CORNER=CSV is an error" -body {
    trimplot::main [list out.svg 10 tt]
} -returnCodes error -result "'tt' is not CORNER=CSV"

cleanupTests
