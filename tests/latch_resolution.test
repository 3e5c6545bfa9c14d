package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches latch_resolution.tcl]
set cases [file join $root tests cases latch_resolution]
set netlists [file join $root build netlist]

# The figures of a tt run whose grants all settle before the capture edge,
# with some replaced. The clock side wins above the threshold.
proc figures {args} {
    set result [dict create transients 45 vdd 1.2 skew_ps 7.1 capture_ps 116.3 threshold_ps 4.6 balance_ps 4.65]
    foreach offset $resolution::offsets {
        set tag [resolution::tag $offset]
        set time [dict get {10 60 1 90 0.1 110} [expr {abs($offset)}]]
        set free [dict get {10 70 1 150 0.1 200} [expr {abs($offset)}]]
        set above [expr {$offset > 0}]
        dict set result capture_ps_$tag 116.0
        dict set result grant_g1_ps_$tag [expr {$above ? $time : -1}]
        dict set result grant_g2_ps_$tag [expr {$above ? -1 : $time}]
        dict set result g1_capture_v_$tag [expr {$above ? 0.01 : 1.15}]
        dict set result g2_capture_v_$tag [expr {$above ? 1.15 : 0.01}]
        dict set result q_v_$tag [expr {$above ? 1.2 : 0.0}]
        dict set result free_g1_ps_$tag [expr {$above ? $free : -1}]
        dict set result free_g2_ps_$tag [expr {$above ? -1 : $free}]
    }
    return [dict merge $result $args]
}

proc row_of {rows offset} {
    foreach row $rows {
        if {[dict get $row offset] == $offset} {
            return $row
        }
    }
    error "no row $offset"
}

# settled flag, side, Q and count of failures of one input
proc judged {offset args} {
    lassign [resolution::judge [figures {*}$args]] rows failures
    set row [row_of $rows $offset]
    list [dict get $row settled] [dict get $row side] [dict get $row q] [llength $failures]
}

# a bare row for the pick of the longest settling
proc row {offset grant g1 g2} {
    dict create offset $offset grant_ps $grant g1_v $g1 g2_v $g2
}

# a run folder with a log from the cases and an exit status
proc folder {log {status 0}} {
    global cases
    set place [file join [temporaryDirectory] latch_resolution_case]
    file delete -force $place
    file mkdir $place
    file copy [file join $cases $log] [file join $place run.log]
    set file [open [file join $place status] w]
    puts $file $status
    close $file
    return $place
}

proc netlist {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

test resolution-tag "inputs are named by side and size" -body {
    lmap offset $resolution::offsets {resolution::tag $offset}
} -result {below_10 below_1 below_0p1 above_0p1 above_1 above_10}

test resolution-clean "every grant of the clean run settles on its own side and passes" -body {
    lassign [resolution::judge [figures]] rows failures
    list [lmap row $rows {dict get $row settled}] [lmap row $rows {dict get $row side}] [lmap row $rows {dict get $row q}] $failures
} -result {{1 1 1 1 1 1} {data data data clock clock clock} {0 0 0 1 1 1} {}}

test resolution-settled-inside "a grant at just under 0.1 VDD at the capture edge is settled" -body {
    judged 0.1 g1_capture_v_above_0p1 0.1199
} -result {1 clock 1 0}

test resolution-settled-past "a grant at just over 0.1 VDD at the capture edge is reported unsettled and does not fail" -body {
    judged 0.1 g1_capture_v_above_0p1 0.1201
} -result {0 clock 1 0}

test resolution-settled-data "the data grant just over 0.1 VDD is unsettled, just under is settled" -body {
    list [judged -1 g2_capture_v_below_1 0.1201] [judged -1 g2_capture_v_below_1 0.1199]
} -result {{0 data 0 0} {1 data 0 0}}

test resolution-side-order "the side is that of the lower grant node, in either order" -body {
    list [judged 0.1 g1_capture_v_above_0p1 0.40 g2_capture_v_above_0p1 0.60] \
        [judged 0.1 g1_capture_v_above_0p1 0.60 g2_capture_v_above_0p1 0.40]
} -result {{0 clock 1 0} {0 data 1 0}}

test resolution-unsettled-list "an unsettled grant whose side and Q disagree is reported, not failed" -body {
    lassign [resolution::judge [figures g1_capture_v_above_0p1 0.60 g2_capture_v_above_0p1 0.40 grant_g1_ps_above_0p1 -1]] rows failures
    set row [row_of $rows 0.1]
    list [dict get $row settled] [dict get $row side] [dict get $row q] [dict get $row grant_ps] $failures
} -result {0 data 1 -1 {}}

test resolution-settled-disagree "a settled grant that Q does not follow fails" -body {
    lassign [resolution::judge [figures g1_capture_v_above_1 1.15 g2_capture_v_above_1 0.05]] rows failures
    set failures
} -result {{input 1 ps: the data grant was settled at the capture edge, and Q is 1}}

test resolution-q-low-inside "Q just under 0.2 VDD reads 0" -body {
    judged -10 q_v_below_10 0.2399
} -result {1 data 0 0}

test resolution-q-low-past "Q just over 0.2 VDD is no level and fails" -body {
    judged -10 q_v_below_10 0.2401
} -result {1 data ? 1}

test resolution-q-high-inside "Q just over 0.8 VDD reads 1" -body {
    judged 10 q_v_above_10 0.9601
} -result {1 clock 1 0}

test resolution-q-high-past "Q just under 0.8 VDD is no level and fails" -body {
    judged 10 q_v_above_10 0.9599
} -result {1 clock ? 1}

test resolution-q-wrong-side "Q of 1 below the threshold fails" -body {
    lassign [resolution::judge [figures q_v_below_0p1 1.2 g1_capture_v_below_0p1 0.5 g2_capture_v_below_0p1 0.6]] rows failures
    set failures
} -result {{input -0.1 ps: Q is 1 on the other side of the threshold}}

test resolution-free-wrong-side "a free grant on the other side of the balance fails" -body {
    lassign [resolution::judge [figures free_g1_ps_below_0p1 210 free_g2_ps_below_0p1 -1]] rows failures
    set failures
} -result {{input -0.1 ps: the free arbiter granted the clock side, on the other side of its balance}}

test resolution-free-never "a free arbiter that grants neither side in its run fails" -body {
    lassign [resolution::judge [figures free_g1_ps_above_0p1 -1]] rows failures
    set failures
} -result {{input 0.1 ps: no grant of the free arbiter reached 0.120 V}}

test resolution-winner-order "of two grants that fell the earlier wins, in either order" -body {
    list [resolution::winner 120.5 130.0] [resolution::winner 130.0 120.5] [resolution::winner -1 -1]
} -result {{clock 120.5} {data 120.5} {none -1}}

test resolution-worst-order "the longest settling grant is picked in either order" -body {
    list [dict get [resolution::worst [list [row 1 150 0.0 1.1] [row -1 140 1.1 0.0]]] offset] \
        [dict get [resolution::worst [list [row -1 140 1.1 0.0] [row 1 150 0.0 1.1]]] offset]
} -result {1 1}

test resolution-worst-never "a grant that never settles is picked over any that did, in either order" -body {
    list [dict get [resolution::worst [list [row 10 60 0.0 1.1] [row 0.1 -1 0.4 0.6]]] offset] \
        [dict get [resolution::worst [list [row 0.1 -1 0.4 0.6] [row 10 60 0.0 1.1]]] offset]
} -result {0.1 0.1}

test resolution-worst-balance "of two that never settle the one nearer balance is picked, in either order" -body {
    list [dict get [resolution::worst [list [row 1 -1 0.3 0.7] [row 0.1 -1 0.45 0.55]]] offset] \
        [dict get [resolution::worst [list [row 0.1 -1 0.45 0.55] [row 1 -1 0.3 0.7]]] offset]
} -result {0.1 0.1}

test resolution-constants "time constants from 70, 150 and 200 ps" -body {
    lassign [resolution::judge [figures]] rows
    set constants [resolution::constants $rows]
    lmap {side far} {below 10 below 1 above 10 above 1} {format %.3f [dict get $constants $side $far]}
} -result {34.744 21.715 34.744 21.715}

test resolution-constants-missing "a free grant time that is missing is an error" -body {
    lassign [resolution::judge [figures free_g2_ps_below_1 -1]] rows
    resolution::constants $rows
} -returnCodes error -result "the free arbiter has no grant time at -1 ps"

test resolution-figure-missing "a run without a figure is an error" -body {
    resolution::judge [dict remove [figures] q_v_above_1]
} -returnCodes error -result "the run gives no q_v_above_1"

test resolution-figure-garbled "a figure that is no number is an error" -body {
    resolution::judge [figures capture_ps_below_10 116.0ps]
} -returnCodes error -result "the run gives capture_ps_below_10 as 116.0ps"

test resolution-vdd-zero "a supply of zero is an error" -body {
    resolution::judge [figures vdd 0]
} -returnCodes error -result "the run gives vdd as 0"

test resolution-log-clean "a log of a run gives its figures and they judge clean" -body {
    set result [cusvern::runner::result [folder clean.txt] [resolution::expected]]
    list [dict get $result threshold_ps] [llength [lindex [resolution::judge $result] 1]]
} -result {6.76004 0}

test resolution-log-garbled "a garbled figure in a log is an error" -body {
    cusvern::runner::result [folder garbled.txt] [resolution::expected]
} -returnCodes error -match glob -result "*grant_g2_ps_below_1 = 123.3x29 is no number"

test resolution-log-missing "a log without a figure is an error" -body {
    cusvern::runner::result [folder missing.txt] [resolution::expected]
} -returnCodes error -match glob -result "*no line balance_ps = value"

test resolution-log-aborted "a run that its deck ended with an error is an error" -body {
    cusvern::runner::result [folder aborted.txt 1] [resolution::expected]
} -returnCodes error -match glob -result "*ngspice exited with '1': Error: latch resolution bench: Q decides 1 at the low end of its bracket"

test resolution-log-threshold "a log of a threshold search alone gives the threshold" -body {
    dict get [cusvern::runner::result [folder threshold.txt] [resolution::expected 0]] threshold_ps
} -result -15.378

test resolution-deck-figures "the deck prints every expected figure exactly once" -body {
    lassign [resolution::pick [file join $root spec tdc16.spec] tt] kit lsb chosen
    set deck [resolution::deck [lindex $chosen 0] [file join $netlists tdc_stage.spice] [file join $netlists tdc_latch.spice] $kit 1]
    lmap name [resolution::expected] {expr {[regexp -all "echo \"$name = " $deck] == 1 ? [continue] : $name}}
} -result {}

test resolution-deck-cell "a missized deck swaps the cell of the latch under test alone" -body {
    lassign [resolution::pick [file join $root spec tdc16.spec] tt] kit lsb chosen
    set deck [resolution::deck [lindex $chosen 0] [file join $netlists tdc_stage.spice] [file join $netlists tdc_latch.spice] $kit 1 0 tdc_latch_missized]
    list [regexp -all -line {^xlatch\M.* tdc_latch_missized$} $deck] [regexp -all -line {^xlatch_(prev|next) .* tdc_latch$} $deck] \
        [regexp -all {echo "balance_ps} $deck]
} -result {1 2 0}

test resolution-deck-brackets "the full deck searches 20 ps either side in 14 steps, a search alone 80 ps in 16" -body {
    lassign [resolution::pick [file join $root spec tdc16.spec] tt] kit lsb chosen
    set stage [file join $netlists tdc_stage.spice]
    set latch [file join $netlists tdc_latch.spice]
    set full [resolution::deck [lindex $chosen 0] $stage $latch $kit 1]
    set alone [resolution::deck [lindex $chosen 0] $stage $latch $kit 1 0]
    list [regexp -all -line {^let low = (threshold|balance) - 20$} $full] [regexp -all -line {^repeat 14$} $full] \
        [regexp -all -line {^let low = threshold - 80$} $alone] [regexp -all -line {^repeat 16$} $alone]
} -result {2 2 1 1}

test resolution-deck-step "the time step given reaches every transient" -body {
    lassign [resolution::pick [file join $root spec tdc16.spec] tt] kit lsb chosen
    set deck [resolution::deck [lindex $chosen 0] [file join $netlists tdc_stage.spice] [file join $netlists tdc_latch.spice] $kit 0.25]
    list [regexp -all -line {^\s*tran } $deck] [regexp -all -line {^\s*tran 0\.25p } $deck]
} -result {19 19}

test resolution-corners "the corners come from the spec in the order asked" -body {
    lassign [resolution::pick [file join $root spec tdc16.spec] {ss_cold tt ff_hot}] kit lsb chosen
    list $kit $lsb [lmap corner $chosen {list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]}]
} -result {ihp-sg13g2 10 {{ss 1.08 -40} {tt 1.2 27} {ff 1.32 125}}}

test resolution-corner-unknown "a corner the spec does not derive is an error" -body {
    resolution::pick [file join $root spec tdc16.spec] {tt nokit_cold}
} -returnCodes error -result "tdc16.spec has no corner nokit_cold"

test resolution-spec-missing "a run without its spec fails before any simulation" -body {
    set folder [file join [temporaryDirectory] latch_resolution_none]
    list [resolution::main [list resolve [file join $cases no.spec] [file join $netlists tdc_stage.spice] \
        [file join $netlists tdc_latch.spice] $folder]] [file exists $folder]
} -output "*no spec file at*" -match glob -result {1 0}

test resolution-stage-missing "a run without its stage netlist fails" -body {
    resolution::main [list resolve [file join $root spec tdc16.spec] [file join $cases no_stage.spice] \
        [file join $netlists tdc_latch.spice] [file join [temporaryDirectory] latch_resolution_none]]
} -output "*no netlist at*" -match glob -result 1

test resolution-step-garbled "a time step that is no number fails" -body {
    resolution::main [list resolve [file join $root spec tdc16.spec] [file join $netlists tdc_stage.spice] \
        [file join $netlists tdc_latch.spice] [file join [temporaryDirectory] latch_resolution_none] --step fine tt]
} -output "*--step takes a time step in ps, not 'fine'*" -match glob -result 1

test resolution-command-unknown "an unknown command fails" -body {
    resolution::main {measure}
} -output "*usage*" -match glob -result 1

test missized-run-length "a missized run with a garbled length fails before any simulation" -body {
    set folder [file join [temporaryDirectory] latch_resolution_none]
    list [resolution::main [list missized [file join $root spec tdc16.spec] [file join $netlists tdc_stage.spice] \
        [file join $netlists tdc_latch.spice] $folder 0.5 0.7um]] [file exists $folder]
} -output "*the length '0.7um' is no length in um*" -match glob -result {1 0}

test missized-run-usage "a missized run without a length fails" -body {
    resolution::main [list missized [file join $root spec tdc16.spec] [file join $netlists tdc_stage.spice] \
        [file join $netlists tdc_latch.spice] [file join [temporaryDirectory] latch_resolution_none]]
} -output "*usage*" -match glob -result 1

test missized-length "the copy sets the data-side input length alone and takes the new cell name" -body {
    set text [resolution::missized [netlist latch.spice] 0.7 tdc_latch_missized]
    list [regexp -all -line {^XMB3 .* l=0\.7u ng=1 m=1$} $text] [regexp -all -line {^XM.* l=0\.13u } $text] \
        [regexp -all -line {^\.subckt tdc_latch_missized C D K Q VDD VSS$} $text] [string match "** XMB3 at 0.7 um by *" $text]
} -result {1 32 1 1}

test missized-grid-inside "a length on the 5 nm grid is taken" -body {
    regexp -line {^XMB3 .* l=0\.705u } [resolution::missized [netlist latch.spice] 0.705 x]
} -result 1

test missized-grid-past "a length just off the 5 nm grid is an error" -body {
    resolution::missized [netlist latch.spice] 0.7051 x
} -returnCodes error -result "0.7051 um is off the 0.005 um grid"

test missized-garbled-length "a length that is no number is an error" -body {
    resolution::missized [netlist latch.spice] 0.7um x
} -returnCodes error -result "the length '0.7um' is no length in um"

test missized-device-missing "a netlist without the data-side input device is an error" -body {
    resolution::missized [netlist latch_no_mb3.spice] 0.7 x
} -returnCodes error -result "the netlist holds no line XMB3 with a length"

test missized-device-twice "a netlist with the device twice is an error" -body {
    resolution::missized [netlist latch_mb3_twice.spice] 0.7 x
} -returnCodes error -result "the netlist holds 2 line XMB3 with a length"

test missized-cell-missing "a netlist of another cell is an error" -body {
    resolution::missized [string map {".subckt tdc_latch " ".subckt other "} [netlist latch.spice]] 0.7 x
} -returnCodes error -result "the netlist holds no subcircuit tdc_latch"

# a bank sweep of 16 units with the given delays at the ends of both banks
proc sweep {clock0 clock16 data0 data16} {
    dict create clock_rise_ps_p0 $clock0 clock_rise_ps_p16 $clock16 data_rise_ps_p0 $data0 data_rise_ps_m16 $data16
}

test reach-hand "mean step and reach from the ends of both banks" -body {
    set figures [resolution::reach [sweep 100.0 116.0 90.0 104.4] 16]
    lmap name {clock_step_ps data_step_ps step_ps reach_ps} {format %.4f [dict get $figures $name]}
} -result {1.0000 0.9000 0.9500 15.2000}

test reach-missing "a bank sweep without the data bank's end is an error" -body {
    resolution::reach [dict remove [sweep 100.0 116.0 90.0 104.4] data_rise_ps_m16] 16
} -returnCodes error -result "the bank sweep gives no data_rise_ps_m16"

test reach-garbled "a bank sweep with a garbled delay is an error" -body {
    resolution::reach [sweep 100.0 116.0x 90.0 104.4] 16
} -returnCodes error -result "the bank sweep gives clock_rise_ps_p16 as 116.0x"

test least-inside "a shift of exactly the need and its margin is taken" -body {
    resolution::least {0.13 0 0.5 -14.0 0.7 -24.0 1.0 -50.0} 20
} -result 0.7

test least-past "a shift just under the need and its margin is not, and the next length is" -body {
    resolution::least {0.13 0 0.5 -14.0 0.7 -23.99 1.0 -50.0} 20
} -result 1.0

test least-order "the least length is picked in either order of the lengths" -body {
    list [resolution::least {0.13 0 1.0 -50.0 0.7 -30.0} 20] [resolution::least {0.7 -30.0 0.13 0 1.0 -50.0} 20]
} -result {0.7 0.7}

test least-sign "a shift either way counts by its size" -body {
    resolution::least {0.13 0 0.7 30.0} 20
} -result 0.7

test least-none "no length that moves far enough gives none" -body {
    resolution::least {0.13 0 0.5 -14.0 1.0 -23.9} 20
} -result {}

file delete -force [file join [temporaryDirectory] latch_resolution_case]
cleanupTests
