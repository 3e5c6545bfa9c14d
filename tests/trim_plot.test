package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim_plot.tcl]
set cases [file join $root tests cases trim_plot]
set output [makeDirectory trim_plot]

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

test trim-plot-nearest-unequal "the nearer of two unequal distances wins in either order" -body {
    list [trimplot::nearest_code {1 10.4 2 9.7} 10] [trimplot::nearest_code {2 9.7 1 10.4} 10] \
        [trimplot::nearest_code {1 10.2 2 9.7} 10] [trimplot::nearest_code {2 9.7 1 10.2} 10]
} -result {2 2 1 1}

# reading the inputs

test trim-plot-csv "one row per corner and code" -body {
    set path [file join $output trim_rows.csv]
    trimplot::write_csv $path {tt {-1 9 0 10 1 11.25} slow {0 8.5}}
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    split [string trim $text] \n
} -result {corner,code,skew_ps tt,-1,9 tt,0,10 tt,1,11.25 slow,0,8.5}

test trim-plot-lsb "the LSB is read from the spec" -body {
    trimplot::lsb [file join $cases lsb_11.spec]
} -result 11

test trim-plot-no-lsb "a spec without lsb_ps is an error" -body {
    trimplot::lsb [file join $cases no_lsb.spec]
} -returnCodes error -match glob -result "*no_lsb.spec: lsb_ps: missing"

test trim-plot-corners "the corners are the limits' corner entries in order" -body {
    trimplot::limit_corners [file join $cases limits.toml]
} -result {tt slow}

test trim-plot-committed-corners "the committed limits give the six trim corners" -body {
    trimplot::limit_corners [file join $root signoff tdc16.limits.toml]
} -result {tt slow fast fast_hot sf fs}

foreach {name file message} {
    missing     no_such.toml            "no limits file *no_such.toml"
    no-name     limits_no_name.toml     "*limits_no_name.toml line 5: the \\\[\\\[corner\\\]\\\] entry has no name"
    unquoted    limits_unquoted.toml    "*limits_unquoted.toml line 5 is garbled: name = slow"
    garbled     limits_garbled.toml     "*limits_garbled.toml line 3 is garbled: process \"tt\""
    open-array  limits_open_array.toml  "*limits_open_array.toml line 5: an array is never closed"
    repeated    limits_repeated.toml    "*limits_repeated.toml line 4: corner tt repeats *line 1"
    none        limits_none.toml        "*limits_none.toml holds no \\\[\\\[corner\\\]\\\] entry"
} {
    test trim-plot-limits-$name "the limits fail on $file" -body {
        trimplot::limit_corners [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test trim-plot-missing-corner "a corner without its table is an error" -body {
    trimplot::curves [file join $cases runs] [trimplot::limit_corners [file join $cases limits_extra.toml]]
} -returnCodes error -match glob -result "no trim table *runs/fast/trim_steps.csv"

test trim-plot-repeated-skew "a repeated code in the skew table is an error" -body {
    trimplot::plot [file join $cases skew_repeated.csv] [file join $output trim_repeated] 10
} -returnCodes error -match glob -result "*skew_repeated.csv line 4: tt at code 1 repeats *line 3"

# gnuplot

proc trim_plot {base} {
    global cases
    trimplot::main [list $base [file join $cases lsb_11.spec] [file join $cases limits.toml] [file join $cases runs]]
}

proc pictures {base} {
    set kinds {}
    foreach extension {png svg} {
        set channel [open $base.$extension rb]
        set text [read $channel]
        close $channel
        if {[string range $text 0 7] eq "\x89PNG\r\n\x1a\n"} {
            lappend kinds png
        } elseif {[string match "*<svg*" $text]} {
            lappend kinds svg
        } else {
            lappend kinds unknown
        }
    }
    return $kinds
}

test trim-plot-gnuplot "gnuplot draws every corner, the nearest codes and the LSB" -body {
    set base [file join $output trim_skew]
    set report [trim_plot $base]
    set channel [open $base.gp]
    set script [read $channel]
    close $channel
    list [lrange $report 0 1] [pictures $base] \
        [regexp -all -inline {title '[^']*'} [string range $script [string first "    plot " $script] end]] [regexp -all {with labels point} $script]
} -result {{{tt: code 1 gives the skew nearest 11 ps} {slow: code 2 gives the skew nearest 11 ps}} {png svg} {{title 'tt, code 1'} {title 'slow, code 2'} {title 'LSB 11 ps'}} 2}

test trim-plot-empty-home "gnuplot draws with HOME set but empty" -body {
    set saved [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) ""
    set base [file join $output trim_skew_empty_home]
    set code [catch {trim_plot $base} report]
    set ::env(HOME) $saved
    list $code [pictures $base]
} -result {0 {png svg}}

test trim-plot-stale "a failed run leaves no plot of an earlier one" -body {
    set base [file join $output trim_skew_stale]
    trim_plot $base
    set code [catch {trimplot::main [list $base [file join $cases lsb_11.spec] \
        [file join $cases limits_extra.toml] [file join $cases runs]]}]
    list $code [lmap extension {csv gp png svg} {file exists $base.$extension}]
} -result {1 {0 0 0 0}}

test trim-plot-usage "a wrong count of arguments is an error" -body {
    trimplot::main [list out spec/tdc16.spec]
} -returnCodes error -result "usage: tclsh benches/trim_plot.tcl BASE SPEC LIMITS RUNS"

removeDirectory trim_plot
cleanupTests
