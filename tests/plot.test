package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cusvern plot.tcl]
set cases [file join $root tests cases plot]
set output [makeDirectory plot]

# error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# kind of each file written, read from its contents
proc kinds {files} {
    lmap file $files {
        set channel [open $file rb]
        set text [read $channel]
        close $channel
        if {[string range $text 0 7] eq "\x89PNG\r\n\x1a\n"} {
            set kind png
        } elseif {[string match "*<svg*" $text]} {
            set kind svg
        } elseif {[string match "# written by cusvern::plot*" $text]} {
            set kind script
        } else {
            set kind unknown
        }
        set kind
    }
}

proc script_text {base} {
    set channel [open $base.gp]
    set text [read $channel]
    close $channel
    return $text
}

proc least_label {base} {
    regexp {'(least margin [^']*)'} [script_text $base] -> label
    return $label
}

# a gnuplot stand-in made of a shell body, alone in its own folder
proc stand_in {name body} {
    set folder [makeDirectory $name]
    set program [file join $folder gnuplot]
    set channel [open $program w]
    puts $channel "#!/bin/sh"
    puts $channel $body
    close $channel
    file attributes $program -permissions 0755
    return $folder
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# good inputs

test plot-fit-two "two corners give a 1 x 2 grid" -body {
    set base [file join $output fit_two]
    set files [cusvern::plot::delay_load [file join $cases fit_two.csv] $base]
    set text [script_text $base]
    list [kinds $files] [regexp -all -inline {set title '[^']*'} $text] \
        [regexp {multiplot layout 1,2 } $text]
} -result {{script png svg} {{set title 'tt'} {set title 'ss_cold'}} 1}

test plot-empty-home "gnuplot draws with HOME set but empty" -body {
    set saved [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) ""
    set base [file join $output fit_empty_home]
    set code [catch {cusvern::plot::delay_load [file join $cases fit_two.csv] $base} files]
    set ::env(HOME) $saved
    list $code [kinds $files]
} -result {0 {script png svg}}

test plot-fit-nine "nine corners give a 3 x 3 grid in file order" -body {
    set base [file join $output fit_nine]
    set files [cusvern::plot::delay_load [file join $cases fit_nine.csv] $base]
    set text [script_text $base]
    list [kinds $files] [lmap {- corner} [regexp -all -inline {set title '([^']*)'} $text] {set corner}] \
        [regexp {multiplot layout 3,3 } $text]
} -result {{script png svg} {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot} 1}

test plot-fit-files "the script, PNG and SVG sit beside the base" -body {
    lmap file [cusvern::plot::delay_load [file join $cases fit_two.csv] [file join $output fit_files]] {
        file tail $file
    }
} -result {fit_files.gp fit_files.png fit_files.svg}

test plot-fit-by-hand "the script runs again from its own folder" -setup {
    set base [file join $output fit_two]
    set saved [pwd]
} -body {
    cusvern::plot::delay_load [file join $cases fit_two.csv] $base
    file delete $base.png $base.svg
    cd $output
    cusvern::plot::run $output gnuplot fit_two.gp
    kinds [list $base.png $base.svg]
} -cleanup {
    cd $saved
} -result {png svg}

test plot-coverage "coverage with one uncovered sample" -body {
    set base [file join $output coverage]
    set files [cusvern::plot::coverage [file join $cases coverage.csv] $base \
        "tdc16 sizing, N = 48, unit 0.30 x 0.26 um"]
    set text [script_text $base]
    list [kinds $files] [least_label $base] \
        [regexp {set title 'tdc16 sizing, N = 48, unit 0.30 x 0.26 um'} $text] \
        [regexp {'covered \(269 of 270\)'} $text] [regexp {'not covered \(1\)'} $text]
} -result {{script png svg} {least margin -1 units: sf_cold sample 17} 1 1 1}

test plot-least-first "the least margin is found at the start of the file" -body {
    set base [file join $output least_first]
    cusvern::plot::coverage [file join $cases least_first.csv] $base "least first"
    least_label $base
} -result {least margin 4 units: tt sample 0}

test plot-least-last "the least margin is found at the end of the file" -body {
    set base [file join $output least_last]
    cusvern::plot::coverage [file join $cases least_last.csv] $base "least last"
    least_label $base
} -result {least margin 4 units: ss sample 1}

test plot-least-tie "of equal margins the first in the file is named" -body {
    set base [file join $output least_tie]
    cusvern::plot::coverage [file join $cases least_tie.csv] $base "least tie"
    least_label $base
} -result {least margin 7 units: tt sample 1}

test plot-extra-columns "unknown columns are ignored" -body {
    set base [file join $output extra_columns]
    kinds [cusvern::plot::coverage [file join $cases extra_columns.csv] $base "extra columns"]
} -result {script png svg}

test plot-quote "a quote in the title is kept" -body {
    set base [file join $output quote]
    cusvern::plot::coverage [file join $cases least_first.csv] $base "the stage's banks"
    regexp {set title 'the stage''s banks'} [script_text $base]
} -result 1

# bad inputs

foreach {name file message} {
    missing         no_such.csv          "*no_such.csv: no such file"
    empty           empty.csv            "*empty.csv: the file is empty"
    header-only     fit_header_only.csv  "*fit_header_only.csv: the header is followed by no data rows"
    no-column       fit_no_column.csv    "*fit_no_column.csv line 1: column fit_ps is missing"
    garbled         fit_garbled.csv      "*fit_garbled.csv line 3: delay_ps 'inf' is not a finite number"
    short-row       fit_short_row.csv    "*fit_short_row.csv line 3: 5 fields against 6 columns"
    bad-line        bad_line.csv         "*bad_line.csv line 4: line 'clk' is not clock or data"
    bad-corner      bad_corner.csv       "*bad_corner.csv line 3: corner 'ss-cold' is not a name of *"
    no-data-line    no_data_line.csv     "*no_data_line.csv: corner ss has no data rows"
    one-load        one_load.csv         "*one_load.csv: corner tt has a single load on the data line*"
    repeated-point  repeated_point.csv   "*repeated_point.csv line 4: tt clock at 4 units repeats *line 3"
} {
    test plot-fit-$name "delay against load fails on $file" -body {
        failure {cusvern::plot::delay_load [file join $cases $file] [file join $output bad]}
    } -match glob -result [list {CUSVERN PLOT} $message]
}

foreach {name file message} {
    missing          no_such.csv           "*no_such.csv: no such file"
    empty            empty.csv             "*empty.csv: the file is empty"
    header-only      header_only.csv       "*header_only.csv: the header is followed by no data rows"
    no-column        no_column.csv         "*no_column.csv line 1: column scaled_ps is missing"
    garbled          garbled.csv           "*garbled.csv line 3: scaled_ps 'nan' is not a finite number"
    short-row        short_row.csv         "*short_row.csv line 3: 11 fields against 12 columns"
    bad-flag         bad_flag.csv          "*bad_flag.csv line 2: covered '2' is not 0 or 1"
    negative-spare   negative_spare.csv    "*negative_spare.csv line 3: spare_data_ps -0.001 is negative"
    repeated-sample  repeated_sample.csv   "*repeated_sample.csv line 4: tt sample 0 repeats *line 2"
} {
    test plot-coverage-$name "coverage fails on $file" -body {
        failure {cusvern::plot::coverage [file join $cases $file] [file join $output bad] "bad"}
    } -match glob -result [list {CUSVERN PLOT} $message]
}

test plot-coverage-title-break "a title with a line break fails" -body {
    failure {cusvern::plot::coverage [file join $cases least_first.csv] [file join $output bad] "one\ntwo"}
} -match glob -result {{CUSVERN PLOT} {*least_first.csv: the title holds a line break}}

# gnuplot itself

test plot-no-gnuplot "a PATH without gnuplot fails" -body {
    with_path [makeDirectory empty_path] {
        failure {cusvern::plot::delay_load [file join $cases fit_two.csv] [file join $output bad]}
    }
} -match glob -result {{CUSVERN PLOT} {cannot plot *fit_two.csv: gnuplot is not on PATH}}

test plot-gnuplot-error "gnuplot exiting non-zero fails" -body {
    with_path [stand_in failing_gnuplot {echo "no terminal" >&2; exit 2}] {
        failure {cusvern::plot::coverage [file join $cases least_first.csv] [file join $output bad] "bad"}
    }
} -match glob -result {{CUSVERN PLOT} {gnuplot failed on *bad.gp:?no terminal}}

# the outputs of an earlier run are left behind on purpose, to show that
# they are removed before gnuplot runs
test plot-gnuplot-silent "gnuplot writing no pictures fails" -setup {
    cusvern::plot::delay_load [file join $cases fit_two.csv] [file join $output stale]
} -body {
    with_path [stand_in silent_gnuplot {exit 0}] {
        failure {cusvern::plot::delay_load [file join $cases fit_two.csv] [file join $output stale]}
    }
} -match glob -result {{CUSVERN PLOT} {gnuplot wrote no *stale.png from *stale.gp}}

test plot-gnuplot-empty "gnuplot writing empty pictures fails" -body {
    set body {[ -n "$3" ] || exit 0
base="${3%.gp}"
: > "$base.png"
: > "$base.svg"}
    with_path [stand_in empty_gnuplot $body] {
        failure {cusvern::plot::delay_load [file join $cases fit_two.csv] [file join $output empty]}
    }
} -match glob -result {{CUSVERN PLOT} {gnuplot wrote no *empty.png from *empty.gp}}

test plot-gnuplot-warning "a warning from the script fails" -body {
    set body {echo "\"$3\" line 9: warning: Skipping data file with no valid points" >&2}
    with_path [stand_in warning_gnuplot $body] {
        failure {cusvern::plot::delay_load [file join $cases fit_two.csv] [file join $output warned]}
    }
} -match glob -result {{CUSVERN PLOT} {gnuplot warned on *warned.gp: "*warned.gp" line 9: warning: Skipping *}}

removeDirectory plot
cleanupTests
