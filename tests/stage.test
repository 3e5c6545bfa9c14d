package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cusvern]
package require cusvern

set spec [cusvern::spec::read [file join $root spec tdc16.spec]]
set tt [lindex [cusvern::spec::corners $spec] 0]
set netlists [list [file join $root build netlist tdc_stage.spice] [file join $root build netlist tdc_latch.spice]]
set sizes [cusvern::sizing::read [file join $root sizing tdc16.tcl] {unit_w unit_l trim_n}]
set candidates [cusvern::characterise::candidates [dict get $sizes unit_w] [dict get $sizes unit_l]]
set drawn [cusvern::bench::tag [list [dict get $sizes unit_w] [dict get $sizes unit_l]]]

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "fails: $result"
    }
    return $result
}

proc lines_matching {text pattern} {
    llength [regexp -all -inline -line -- $pattern $text]
}

test stage-ports "the bench reads the stage's ports from its xschem netlist" -body {
    set ports [cusvern::bench::ports [lindex $netlists 0] tdc_stage]
    list [lrange $ports 0 4] [lrange $ports end-1 end] [cusvern::bench::bank_size $ports]
} -result [list {CI CO DI DO TC[15]} {VDD VSS} [dict get $sizes trim_n]]

test stage-no-netlist "a missing netlist fails" -body {
    outcome {cusvern::bench::ports [file join $root build netlist none.spice] tdc_stage}
} -match glob -result "fails: no netlist at *: run make netlist first"

test stage-candidates "every candidate is at least 0.30 um wide, on the grid, and the drawn unit is one" -body {
    list [llength $candidates] [expr {[lsearch -exact [lmap candidate $candidates {cusvern::bench::tag $candidate}] $drawn] >= 0}]
} -result {12 1}

test stage-candidate-narrow "a candidate under 0.30 um is refused" -body {
    set saved $cusvern::characterise::widths
    set cusvern::characterise::widths {0.29}
    set result [outcome {cusvern::characterise::candidates 0.30 0.26}]
    set cusvern::characterise::widths $saved
    set result
} -result "fails: candidate 0.29 x 0.13 um is narrower than 0.30 um"

test stage-sample-deck "a sample deck draws mismatch with its own seed" -body {
    set nominal {clock_rise_ps 111 data_rise_ps 102}
    set deck [cusvern::bench::sample_deck $tt $netlists ihp-sg13g2 $candidates 7 $nominal]
    list [lines_matching $deck {^\.lib .*/cornerMOSlv\.lib mos_tt_mismatch$}] [lines_matching $deck {^\.option seed=7$}] \
        [lines_matching $deck {^xlatch_prev clock_in data_in }] [lines_matching $deck {^xlatch clock_out data_out }] \
        [lines_matching $deck {^xdut clock_in clock_out data_in data_out tc15 .* td0 vdd 0 tdc_stage$}] \
        [lines_matching $deck {^vtc[0-9]+ tc[0-9]+ 0 \{vdd\}$}]
} -result [list 1 1 1 1 1 [dict get $sizes trim_n]]

test stage-fit-deck "the fit deck runs without mismatch" -body {
    set deck [cusvern::bench::fit_deck $tt $netlists ihp-sg13g2 $candidates]
    list [lines_matching $deck {^\.lib .*/cornerMOSlv\.lib mos_tt$}] [lines_matching $deck {seed}]
} -result {1 0}

# one simulation of the delay fit and one of a unit enabled directly at tt
set folder [file join [temporaryDirectory] stage]
file delete -force $folder
file mkdir $folder
lassign [cusvern::characterise::corners [list $tt] $netlists ihp-sg13g2 $candidates \
    [list [dict get $sizes unit_w] [dict get $sizes unit_l]] $folder 2] fits
set figures [dict get $fits tt]

foreach line {clock data} {
    test stage-direct-$line "a $line unit enabled directly adds the step that the fit predicts, within 15%" -body {
        set direct [dict get $figures direct_${line}_ps]
        set predicted [dict get $figures step_${line}_${drawn}_ps]
        if {!($direct > 0)} {
            return "a $line line at VSS moved the delay by $direct ps"
        }
        set ratio [expr {$direct / $predicted}]
        if {abs($ratio - 1) > 0.15} {
            return [format "direct %.3f ps against %.3f ps predicted, ratio %.3f" $direct $predicted $ratio]
        }
        return within
    } -result within
}

test stage-fit-linear "the delay is linear in the load at tt" -body {
    cusvern::characterise::flagged $fits
} -result {}

# two runs of one seed and one of the next, at tt
test stage-seeds "a seed gives the same sample every time and the next seed another" -body {
    set jobs {}
    foreach {name seed} {first 1 again 1 next 2} {
        set deck [cusvern::bench::sample_deck $tt $netlists ihp-sg13g2 $candidates $seed $figures]
        lappend jobs [cusvern::runner::job [file join $folder $name] $deck ihp-sg13g2]
    }
    cusvern::runner::write_manifest [file join $folder seeds.manifest] $jobs
    cusvern::runner::pool [file join $folder seeds.manifest] 2 "seed runs"
    set expected [cusvern::bench::sample_expected $candidates]
    set results [lmap name {first again next} {cusvern::runner::result [file join $folder $name] $expected}]
    lassign $results first again next
    list [expr {$first eq $again}] [expr {[dict get $first clock_rise_ps] != [dict get $next clock_rise_ps]}] \
        [expr {[dict get $first threshold_q_ps] != [dict get $next threshold_q_ps]}]
} -result {1 1 1}

file delete -force $folder
cleanupTests
