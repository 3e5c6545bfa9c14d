namespace eval cusvern::plot {
    variable patterns {
        name    {^[A-Za-z0-9_]+$}
        line    {^(clock|data)$}
        count   {^[0-9]+$}
        integer {^[-+]?[0-9]+$}
        flag    {^[01]$}
        number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    }
    variable meanings {
        name    "a name of letters, digits and _"
        line    "clock or data"
        count   "a whole number of at least 0"
        integer "a whole number"
        flag    "0 or 1"
        number  "a finite number"
    }

    # pngcairo or png, found once for each gnuplot
    variable png_terminal {}

    variable colours {
        clock      #1f5fa8
        data       #d9730d
        covered    #1f5fa8
        covered_bar #8fb3dc
        short      #d0111b
        short_bar  #e8545b
    }
}

proc cusvern::plot::fail {message} {
    return -code error -errorcode {CUSVERN PLOT} $message
}

# rows of a table as dicts of the named columns and "where", the file and line
proc cusvern::plot::read_table {path columns} {
    variable patterns
    variable meanings

    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path} channel]} {
        fail "$path: cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        fail "$path: the file is empty"
    }

    # header
    set header [split [string trimright [lindex $lines 0] \r] ,]
    foreach name $header {
        if {[llength [lsearch -all -exact $header $name]] > 1} {
            fail "$path line 1: column $name is repeated"
        }
    }
    set index {}
    foreach name [dict keys $columns] {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            fail "$path line 1: column $name is missing"
        }
        dict set index $name $position
    }
    if {[llength $lines] < 2} {
        fail "$path: the header is followed by no data rows"
    }

    # rows
    set rows {}
    set number 1
    foreach text [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set fields [split [string trimright $text \r] ,]
        if {[llength $fields] != [llength $header]} {
            fail "$where: [llength $fields] fields against [llength $header] columns"
        }
        set row [dict create where $where]
        dict for {name kind} $columns {
            set field [lindex $fields [dict get $index $name]]
            set value $field
            set good [regexp [dict get $patterns $kind] $field]

            # scan reads the digits as decimal, where expr would take a
            # leading 0 for octal
            if {$good && $kind eq "number"} {
                set value [scan $field %f]
                set good [expr {abs($value) < Inf}]
            } elseif {$good && $kind in {count integer flag}} {
                set value [scan $field %d]
            }
            if {!$good} {
                fail "$where: $name '$field' is not [dict get $meanings $kind]"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc cusvern::plot::find_gnuplot {csv} {
    global env
    if {[info exists env(PATH)]} {
        foreach folder [split $env(PATH) :] {
            if {$folder eq ""} {
                continue
            }
            set program [file join $folder gnuplot]
            if {[file isfile $program] && [file executable $program]} {
                return $program
            }
        }
    }
    fail "cannot plot $csv: gnuplot is not on PATH"
}

# gnuplot 6 dies of a segmentation violation when HOME is set but empty, as
# it is under CI, so it then runs with the given folder as its home.
proc cusvern::plot::run {folder args} {
    set empty [expr {[info exists ::env(HOME)] && $::env(HOME) eq ""}]
    if {$empty} {
        set ::env(HOME) $folder
    }
    set code [catch {exec {*}$args << "" 2>@1} output options]
    if {$empty} {
        set ::env(HOME) ""
    }
    return -options $options $output
}

# The libgd png terminal is taken only when a gnuplot build lacks cairo.
proc cusvern::plot::png_terminal {program} {
    variable png_terminal
    if {![dict exists $png_terminal $program]} {
        catch {run [pwd] $program -e "set terminal"} listing
        if {[regexp -line {^\s*pngcairo\s} $listing]} {
            dict set png_terminal $program pngcairo
        } else {
            dict set png_terminal $program png
        }
    }
    return [dict get $png_terminal $program]
}

# a gnuplot string in single quotes, which take no escapes but a doubled quote
proc cusvern::plot::quoted {text} {
    return "'[string map {' ''} $text]'"
}

proc cusvern::plot::terminal_lines {program base width height} {
    set png [png_terminal $program]
    if {$png eq "pngcairo"} {
        set png "pngcairo size $width,$height font 'Sans,11' noenhanced"
    } else {
        set png "png size $width,$height noenhanced"
    }
    set svg "svg size $width,$height font 'Sans,11' noenhanced background rgb 'white'"
    return [list \
        "do for \[kind in 'png svg'\] \{" \
        "    if (kind eq 'png') \{" \
        "        set terminal $png" \
        "    \} else \{" \
        "        set terminal $svg" \
        "    \}" \
        "    set output [quoted [file tail $base].] . kind"]
}

# The script is run from its own folder, so it names its outputs without a
# path and `gnuplot NAME.gp` in that folder draws the plot again.
proc cusvern::plot::render {program csv base lines} {
    set folder [file dirname [file normalize $base]]
    set script [file normalize $base.gp]
    set outputs [list [file normalize $base.png] [file normalize $base.svg]]
    if {![file isdirectory $folder]} {
        fail "cannot plot $csv: no folder $folder"
    }

    set channel [open $script w]
    puts $channel "# written by cusvern::plot from [file tail $csv]"
    puts $channel [join $lines \n]
    close $channel

    # an old picture must not pass for a new one
    file delete {*}$outputs

    if {[catch {run $folder $program -e "cd [quoted $folder]" $script} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        fail "gnuplot failed on $script:\n$output"
    }
    # a warning from the script itself means a series was dropped or bent
    if {[regexp -line {^"[^"]*" line [0-9]+: warning:.*$} $output warning]} {
        fail "gnuplot warned on $script: $warning"
    }

    lassign $outputs png svg
    foreach picture $outputs {
        if {![file isfile $picture] || [file size $picture] == 0} {
            fail "gnuplot wrote no $picture from $script"
        }
    }
    set channel [open $png rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        fail "$png from $script is not a PNG file"
    }
    set channel [open $svg]
    set text [read $channel]
    close $channel
    if {![string match "*<svg*" $text]} {
        fail "$svg from $script holds no <svg element"
    }
    return [list $script $png $svg]
}

# a colour as the number that "lc rgb variable" reads
proc cusvern::plot::rgb {name} {
    variable colours
    return 0x[string range [dict get $colours $name] 1 end]
}

# corners in the order they first appear
proc cusvern::plot::corners {rows} {
    set corners {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return $corners
}

proc cusvern::plot::delay_load {csv base} {
    variable colours
    set program [find_gnuplot $csv]
    set rows [read_table $csv {
        corner name line line units count load_ff number delay_ps number fit_ps number
    }]
    set corners [corners $rows]

    # points of each corner and line
    set points {}
    set seen {}
    foreach row $rows {
        dict with row {
            if {[dict exists $seen $corner $line $units]} {
                fail "$where: $corner $line at $units units repeats [dict get $seen $corner $line $units]"
            }
            dict set seen $corner $line $units $where
            set point [list $load_ff $delay_ps $fit_ps]
            if {[dict exists $points $corner $line]} {
                dict set points $corner $line [linsert [dict get $points $corner $line] end $point]
            } else {
                dict set points $corner $line [list $point]
            }
        }
    }
    foreach corner $corners {
        foreach line {clock data} {
            if {![dict exists $points $corner $line]} {
                fail "$csv: corner $corner has no $line rows"
            }
            set loads [lsort -unique -real [lmap point [dict get $points $corner $line] {lindex $point 0}]]
            if {[llength $loads] < 2} {
                fail "$csv: corner $corner has a single load on the $line line, so no line can be drawn"
            }
        }
    }

    # grid of about 400 x 300 pixels a panel
    set count [llength $corners]
    set columns [expr {int(ceil(sqrt($count)))}]
    set grid_rows [expr {int(ceil($count / double($columns)))}]
    set width 1200
    set height [expr {max(600, 300 * $grid_rows)}]

    # data blocks
    set lines {}
    set index 0
    foreach corner $corners {
        incr index
        foreach line {clock data} {
            lappend lines "\$${line}_$index << EOD"
            foreach point [lsort -real -index 0 [dict get $points $corner $line]] {
                lappend lines [join $point " "]
            }
            lappend lines EOD
        }
    }
    lappend lines ""

    lappend lines {*}[terminal_lines $program $base $width $height]
    lappend lines \
        "    set multiplot layout $grid_rows,$columns title 'Rising delay against load, simulated (points) and fitted (lines)'" \
        "    set xlabel 'load (fF)'" \
        "    set ylabel 'delay (ps)'" \
        "    set grid" \
        "    set offsets graph 0.04, graph 0.04, graph 0.18, graph 0.1"
    set index 0
    foreach corner $corners {
        incr index
        set errors {}
        foreach line {clock data} {
            set worst 0.0
            foreach point [dict get $points $corner $line] {
                lassign $point load delay fit
                set worst [expr {max($worst, abs($delay - $fit))}]
            }
            lappend errors [format "%s %.3f" $line $worst]
        }
        if {$index == 1} {
            lappend lines "    set key bottom right box opaque"
        } else {
            lappend lines "    unset key"
        }
        lappend lines \
            "    set title [quoted $corner]" \
            "    set label 1 [quoted "fit error [join $errors {, }] ps"] at graph 0.03, graph 0.92 left front" \
            "    plot \$clock_$index using 1:2 with points pt 7 ps 1.1 lc rgb '[dict get $colours clock]' title 'clock', \\" \
            "         \$clock_$index using 1:3 with lines lw 1.5 lc rgb '[dict get $colours clock]' notitle, \\" \
            "         \$data_$index using 1:2 with points pt 5 ps 1.0 lc rgb '[dict get $colours data]' title 'data', \\" \
            "         \$data_$index using 1:3 with lines lw 1.5 lc rgb '[dict get $colours data]' notitle"
    }
    lappend lines \
        "    unset multiplot" \
        "    set output" \
        "\}"

    return [render $program $csv $base $lines]
}

proc cusvern::plot::coverage {csv base title {reach "reach with one unit to spare"} {axis "correction after 4-sigma scaling"}} {
    variable colours
    if {[regexp {[\r\n]} $title]} {
        fail "cannot plot $csv: the title holds a line break"
    }
    set program [find_gnuplot $csv]
    set rows [read_table $csv {
        corner name sample count seed integer width_ps number correction_ps number
        scaled_ps number reach_clock_ps number reach_data_ps number
        spare_clock_ps number spare_data_ps number margin_units integer covered flag
    }]
    set corners [corners $rows]

    # sample checks and the least margin, first in the file on a tie
    set seen {}
    set least {}
    foreach row $rows {
        set key [list [dict get $row corner] [dict get $row sample]]
        if {[dict exists $seen $key]} {
            fail "[dict get $row where]: [join $key { sample }] repeats [dict get $seen $key]"
        }
        dict set seen $key [dict get $row where]
        foreach name {reach_clock_ps reach_data_ps spare_clock_ps spare_data_ps} {
            if {[dict get $row $name] < 0} {
                fail "[dict get $row where]: $name [dict get $row $name] is negative"
            }
        }
        if {$least eq "" || [dict get $row margin_units] < [dict get $least margin_units]} {
            set least $row
        }
    }

    # samples of a corner spread over 0.7 of its slot
    set spread 0.7
    set block {}
    set place {}
    set covered_count 0
    foreach corner $corners {
        set slot [lsearch -exact $corners $corner]
        set members [lmap row $rows {
            if {[dict get $row corner] ne $corner} continue
            set row
        }]
        set count [llength $members]
        set position 0
        foreach row $members {
            set x [format %.4f [expr {$slot - $spread / 2 + $spread * ($position + 0.5) / $count}]]
            incr position
            if {[dict get $row covered]} {
                incr covered_count
            }
            lappend block [join [list $x [expr {-[dict get $row spare_data_ps]}] [dict get $row spare_clock_ps] \
                [dict get $row scaled_ps] [dict get $row covered]]]
            if {$row eq $least} {
                set place [list $slot $x [dict get $row scaled_ps]]
            }
        }
    }
    set total [llength $rows]

    # data block
    set lines [list "\$samples << EOD" {*}$block EOD ""]
    lappend lines {*}[terminal_lines $program $base 1200 800]

    # least-margin label, on the side towards the middle
    lassign $place slot x y
    set text "least margin [dict get $least margin_units] units:\
        [dict get $least corner] sample [dict get $least sample]"
    if {$slot < [llength $corners] / 2.0} {
        set side "left offset 1.6, 0"
    } else {
        set side "right offset -1.6, 0"
    }
    set tics [lmap corner $corners {
        format "%s %d" [quoted $corner] [lsearch -exact $corners $corner]
    }]
    set last [expr {[llength $corners] - 1}]
    lappend lines \
        "    set title [quoted $title]" \
        "    set xrange \[-0.5:$last.5\]" \
        "    set xtics ([join $tics {, }]) scale 0" \
        "    set ylabel [quoted "$axis (ps), clock bank up, data bank down"]" \
        "    set offsets 0, 0, graph 0.06, graph 0.06" \
        "    set grid ytics" \
        "    set xzeroaxis lt -1 lw 1" \
        "    set key outside bottom center horizontal samplen 2" \
        "    set style textbox opaque border lc rgb '#606060'"
    for {set edge 0} {$edge < $last} {incr edge} {
        lappend lines "    set arrow [expr {$edge + 1}] from $edge.5, graph 0 to $edge.5, graph 1 nohead lc rgb '#c0c0c0' dt 2"
    }
    lappend lines \
        "    set label 1 [quoted $text] at $x, $y $side point pt 6 ps 3 lw 2 lc rgb 'black' boxed front" \
        "    plot \$samples using 1:2:(0):(\$3 - \$2):(\$5 > 0 ? [rgb covered_bar] : [rgb short_bar]) with vectors nohead lw 1.5 lc rgb variable notitle, \\" \
        "         \$samples using 1:4:(\$5 > 0 ? [rgb covered] : [rgb short]) with points pt 7 ps 0.8 lc rgb variable notitle, \\" \
        "         keyentry with points pt 7 lc rgb '[dict get $colours covered]' title [quoted "covered ($covered_count of $total)"], \\" \
        "         keyentry with points pt 7 lc rgb '[dict get $colours short]' title [quoted "not covered ([expr {$total - $covered_count}])"], \\" \
        "         keyentry with lines lw 3 lc rgb '[dict get $colours covered_bar]' title [quoted $reach]" \
        "    set output" \
        "\}"

    return [render $program $csv $base $lines]
}
