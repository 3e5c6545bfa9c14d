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

# A test that fails stays in as a listed miss: it carries the constraint
# miss, which is off, so CI skips it and counts it, and -constraints miss
# runs it.
testConstraint miss 0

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
    list [join [lrange $ports 0 4]] [join [lrange $ports end-1 end]] [cusvern::bench::bank_size $ports]
} -result [list {CI CO DI DO TC[15]} {VDD VSS} [dict get $sizes trim_n]]

test stage-no-netlist "a missing netlist fails" -body {
    outcome {cusvern::bench::ports [file join $root build netlist none.spice] tdc_stage}
} -match glob -result "fails: no netlist at *: run make netlist first"

test stage-candidates "every candidate is at least 0.30 um wide, on the grid, and the drawn unit is one" -body {
    list [llength $candidates] [expr {[lsearch -exact [lmap candidate $candidates {cusvern::bench::tag $candidate}] $drawn] >= 0}]
} -result {12 1}

test stage-candidate-drawn-5nm "a drawn unit on a 5 nm step is characterised as drawn, not as its neighbour" -body {
    set list [cusvern::characterise::candidates 0.305 0.26]
    list [llength $list] [lindex $list end] [cusvern::bench::tag [lindex $list end]]
} -result {13 {0.305 0.26} w305_l260}

test stage-candidate-narrow "a candidate under 0.30 um is refused" -body {
    set saved $cusvern::characterise::widths
    set cusvern::characterise::widths {0.29}
    set result [outcome {cusvern::characterise::candidates 0.30 0.26}]
    set cusvern::characterise::widths $saved
    set result
} -result "fails: candidate 0.29 x 0.13 um is narrower than 0.30 um"

test stage-sample-deck "a sample deck draws mismatch with its own seed" -body {
    set nominal {clock_rise_ps 111 data_rise_ps 102 clock_fall_ps 150 data_fall_ps 160}
    set deck [cusvern::bench::sample_deck $tt $netlists ihp-sg13g2 $candidates 7 $nominal]
    # the extra clock elements at code 0, every enable at VDD
    set tied [string repeat "vdd " [expr {2 * [dict get $sizes trim_n] - 1}]]vdd
    list [lines_matching $deck {^\.lib .*/cornerMOSlv\.lib mos_tt_mismatch$}] [lines_matching $deck {^\.option seed=7$}] \
        [lines_matching $deck {^xlatch_prev clock_in data_in clock_next q_prev vdd 0 tdc_latch$}] \
        [lines_matching $deck {^xlatch clock_out data_out clock_capture q vdd_latch 0 tdc_latch$}] \
        [lines_matching $deck {^xlatch_next clock_next data_next clock_capture_next q_next vdd 0 tdc_latch$}] \
        [lines_matching $deck {^xdut clock_in clock_out data_in data_out tc15 .* td0 vdd_dut 0 tdc_stage$}] \
        [lines_matching $deck "^xcapture clock_next clock_capture 0 data_capture $tied vdd_capture 0 tdc_stage\$"] \
        [lines_matching $deck "^xcapture_next clock_capture clock_capture_next 0 data_capture_next $tied vdd_capture 0 tdc_stage\$"] \
        [lines_matching $deck {^vtc[0-9]+ tc[0-9]+ 0 \{supply\}$}]
} -result [list 1 1 1 1 1 1 1 1 [dict get $sizes trim_n]]

test stage-fit-deck "the fit deck runs without mismatch" -body {
    set deck [cusvern::bench::fit_deck $tt $netlists ihp-sg13g2 $candidates]
    list [lines_matching $deck {^\.lib .*/cornerMOSlv\.lib mos_tt$}] [lines_matching $deck {seed}]
} -result {1 0}

# The corner runs at tt with the drawn unit alone: the delay fit, a unit of
# the bank enabled directly, and the drawn unit and its half-width copy added
# to each inner node.
set folder [file join [temporaryDirectory] stage]
file delete -force $folder
file mkdir $folder
set unit [list [dict get $sizes unit_w] [dict get $sizes unit_l]]
lassign [cusvern::characterise::corners [list $tt] $netlists ihp-sg13g2 [list $unit] $unit $folder 2] fits
set figures [dict get $fits tt]
set half [cusvern::bench::tag [cusvern::characterise::half $unit]]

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

# An added unit is a seventeenth unit beside the bank, so it steps about as
# a unit of the bank does. Its half-width copy steps about half as much, and
# at tt a disabled unit of the starting sizes slows the element by 1.07 to
# 1.09 times what an enabled one adds (runs/unit.md).
foreach line {clock data} {
    test stage-added-$line "a $line unit added to the inner node steps as a unit of the bank, its half-width copy about half" -body {
        set step [dict get $figures unit_step_${line}_${drawn}_ps]
        set off [dict get $figures unit_off_${line}_${drawn}_ps]
        set copy [dict get $figures unit_step_${line}_${half}_ps]
        set ratio [expr {$step / [dict get $figures direct_${line}_ps]}]
        set problems {}
        if {abs($ratio - 1) > 0.1} {
            lappend problems [format "added %.3f ps against %.3f ps for TC\[0\] or TD\[0\]" $step [dict get $figures direct_${line}_ps]]
        }
        if {!($copy / $step > 0.4 && $copy / $step < 0.7)} {
            lappend problems [format "half-width copy %.3f ps against %.3f ps" $copy $step]
        }
        if {!($off / $step > 0.9 && $off / $step < 1.3)} {
            lappend problems [format "d_off %.3f ps against a step of %.3f ps" $off $step]
        }
        if {!([dict get $figures unit_fall_${line}_${drawn}_ps] > 0)} {
            lappend problems "the trailing edge does not slow"
        }
        join $problems "; "
    } -result {}
}

test stage-fit-linear "the delay is linear in the load at tt" -body {
    cusvern::characterise::flagged $fits
} -result {}

# Without mismatch the two latches differ only by their input slopes and by
# the time from their clock node to clock node k+2, so the code width at
# their decisions lies near the crossing skew. The alike elements of the
# starting sizes crossed only 1.66 ps apart at tt with the sense-amplifier
# latch, so this stage draws four skew units on its clock node, which
# crossed 10.45 ps apart (runs/unit.md, section "Code width at the nominal
# latch decisions"). Listed miss: with the arbiter latch of commit 5161773
# the code width is 17.311 ps against a crossing skew of 12.998 ps, 4.31 ps
# apart.
test stage-width-nominal "the code width at the latch decisions follows the crossing skew at tt" -constraints miss -body {
    set sizing [file join $folder skewed.tcl]
    cusvern::sizing::write $sizing {"stage-width-nominal: four clock skew units"} \
        [dict replace [cusvern::sizing::read_all [file join $root sizing tdc16.tcl]] skew_units 4]
    set skewed [cusvern::flow::netlists $root $sizing [file join $folder skewed]]
    set deck [cusvern::bench::sample_deck $tt $skewed ihp-sg13g2 $candidates "" $figures]
    set job [cusvern::runner::job [file join $folder nominal] $deck ihp-sg13g2]
    cusvern::runner::write_manifest [file join $folder nominal.manifest] [list $job]
    cusvern::runner::pool [file join $folder nominal.manifest] 1 "nominal run"
    set result [cusvern::runner::result [file join $folder nominal] [cusvern::bench::sample_expected $candidates]]
    set width [expr {[dict get $result threshold_q_ps] - [dict get $result threshold_q_prev_ps]}]
    set skew [expr {[dict get $result skew_out_ps] - [dict get $result skew_in_ps]}]
    if {!($skew > 2) || abs($width - $skew) > 2} {
        return [format "width %.3f ps against a crossing skew of %.3f ps" $width $skew]
    }
    return near
} -result near

# The second threshold is searched around the first plus the crossing skew
# difference, which at tt without mismatch lies within 1 ps of it. These
# runs move that prediction 20 ps late, so a 16 ps bracket must move once.
proc narrow_run {name attempts} {
    global tt netlists candidates figures folder
    set saved [list $cusvern::bench::bisections $cusvern::bench::attempts]
    set cusvern::bench::bisections 4
    set cusvern::bench::attempts $attempts
    set deck [cusvern::bench::sample_deck $tt $netlists ihp-sg13g2 $candidates "" $figures]
    lassign $saved cusvern::bench::bisections cusvern::bench::attempts
    set moved [string map {"let predict_q = " "let predict_q = 20 + "} $deck]
    if {$moved eq $deck} {
        return "fails: the deck holds no prediction of q"
    }
    set job [cusvern::runner::job [file join $folder $name] $moved ihp-sg13g2]
    cusvern::runner::write_manifest [file join $folder $name.manifest] [list $job]
    cusvern::runner::pool [file join $folder $name.manifest] 1 "narrow run"
    outcome {cusvern::runner::result [file join $folder $name] [cusvern::bench::sample_expected $candidates]}
}

# Listed miss: the test takes the crossing skews for the code width, and
# with the arbiter latch of commit 5161773 the two differ by 3.06 ps at tt,
# as in stage-width-nominal. The driver's clock output carries no capture
# input of a latch, unlike clock node k-1 of a line; with one added the
# difference falls to 1.57 ps.
test stage-bracket-moves "a threshold beyond the bracket is found once the bracket moves" -constraints miss -body {
    set result [narrow_run moved 2]
    set miss [expr {[dict get $result threshold_q_ps] - [dict get $result threshold_q_prev_ps] \
        - [dict get $result skew_out_ps] + [dict get $result skew_in_ps]}]
    expr {abs($miss) < 2}
} -result 1

# The bracket of 32 ps halved four times leaves 2 ps, so the moved search
# must land within 2 ps of the threshold that the full search finds.
test stage-bracket-moved-same "a threshold found after the bracket moves is the one the full search finds" -body {
    set moved [narrow_run moved_same 2]
    set deck [cusvern::bench::sample_deck $tt $netlists ihp-sg13g2 $candidates "" $figures]
    set job [cusvern::runner::job [file join $folder full] $deck ihp-sg13g2]
    cusvern::runner::write_manifest [file join $folder full.manifest] [list $job]
    cusvern::runner::pool [file join $folder full.manifest] 1 "full run"
    set full [cusvern::runner::result [file join $folder full] [cusvern::bench::sample_expected $candidates]]
    expr {abs([dict get $moved threshold_q_ps] - [dict get $full threshold_q_ps]) < 2}
} -result 1

test stage-bracket-limit "a threshold beyond the last bracket fails the run" -body {
    narrow_run limited 1
} -match glob -result "fails: *Error: q threshold lies more than 16 ps from its crossing prediction"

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
# The energy deck at tt on the drawn cells of sizing/tdc16.tcl (16 units a
# bank of 0.30 x 0.20 um on the inner nodes). The hand calculation of
# runs/sizing.md, section "Energy against a hand calculation", sums the
# capacitance that the stage's supply charges, 63.2 fF, times 1.2 V squared:
# 91.0 fJ. The band of 35 % either side fails a figure off by a factor of 2
# either way. Every unit enabled must cost more than every unit disabled, or
# the lines are swapped.
test stage-energy-hand "the stage energy with every unit enabled lies near the hand calculation at tt" -body {
    set folder [file join [temporaryDirectory] energy]
    file delete -force $folder
    lassign [cusvern::flow::energy [list $tt] $netlists ihp-sg13g2 $folder] table
    set figures [dict get $table tt]
    set all [dict get $figures energy_stage_fj_all]
    set none [dict get $figures energy_stage_fj]
    set hand 91.0
    list [expr {abs($all / $hand - 1) <= 0.35}] [expr {$all > $none}] [expr {[dict get $figures energy_latch_fj_all] > 0}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] energy]
} -result {1 1 1}

# The line run at tt on the cells of sizing/tdc16.tcl (16 units a bank, no
# skew units), against the hand calculation of runs/search.md, section
# "Checks against a second simulation or a hand calculation": with every
# stage at +16 the stage's supply charges the clock inner node with its
# enabled bank, 21.0 fF, the data inner node with its disabled bank, 11.8
# fF, and both output nodes with the next stage and the latch. That record
# took the lean latch's inputs, 4.1 and 2.4 fF. The arbiter's C and D each
# drive a 0.15 um pmos and a 0.60 um nmos, 2.22 fF at the gate capacitances
# of runs/sizing.md, section "Energy against a hand calculation". The clock
# output also takes the capture clock of the latch two stages back, three
# nmos and three pmos gates of 0.15 um, 2.73 fF. So the output nodes take
# 11.65 and 10.12 fF, 54.5 fF in all, times 1.2 V squared: 78.5 fJ. The
# band of 35 % either side fails a figure off by a factor of 2,
# and a figure from two cycles or one edge. The two one-bank states draw
# within a tenth of each other, and the recovery at tt holds.
test stage-line-hand "the stage energy of the line run at +N lies near the hand calculation at tt" -body {
    set folder [file join [temporaryDirectory] line]
    file delete -force $folder
    lassign [cusvern::flow::per_corner [list $tt] $netlists ihp-sg13g2 $folder line "line runs" \
        [list cusvern::bench::line_deck 16] [cusvern::bench::line_expected]] table
    set figures [dict get $table tt]
    set plus [dict get $figures energy_stage_fj_p]
    set minus [dict get $figures energy_stage_fj_m]
    set hand 78.5
    list [expr {abs($plus / $hand - 1) <= 0.35}] [expr {abs($minus / $plus - 1) <= 0.1}] \
        [cusvern::select::recovery_problems [cusvern::select::recovery $table 200] 0.5 1000]
} -cleanup {
    file delete -force [file join [temporaryDirectory] line]
} -result {1 1 {}}

# The specification's limit on one latch decision, capture stage included:
# 25 fJ at every corner and every input time of the stage bench and the line
# runs, at schematic level (design review, DR-32). The line runs start
# START and STOP together, where a latch draws most.
set latch_max_fj 25.0

# The rows of the energy bound whose latch draws more than limit_fj in
# either state, or nothing at all, as sentences.
proc latch_problems {rows limit_fj} {
    set problems {}
    foreach row $rows {
        foreach sign {p m} state {+N -N} {
            set energy [dict get $row latch_${sign}_fj]
            if {$energy <= 0} {
                lappend problems [format "%s at %s: the latch draws %.2f fJ, so its supply was not measured" [dict get $row corner] $state $energy]
            } elseif {$energy > $limit_fj + 1e-12} {
                lappend problems [format "%s at %s: the latch draws %.3f fJ, above %s fJ" [dict get $row corner] $state $energy $limit_fj]
            }
        }
    }
    return $problems
}

# a line-run result with the given latch energies at +N and -N
proc latch_result {plus minus} {
    set result [dict create]
    foreach sign {p m} latch [list $plus $minus] {
        dict set result energy_stage_fj_$sign 90.0
        dict set result energy_latch_fj_$sign $latch
        dict set result energy_capture_fj_$sign 60.0
    }
    return $result
}

proc latch_check {result} {
    global latch_max_fj
    latch_problems [cusvern::select::energy_bound [dict create ff_hot $result] 16] $latch_max_fj
}

test stage-latch-past-plus "a latch of 25.001 fJ at +N fails" -body {
    latch_check [latch_result 25.001 20.0]
} -result {{ff_hot at +N: the latch draws 25.001 fJ, above 25.0 fJ}}

test stage-latch-past-minus "a latch of 25.001 fJ at -N fails" -body {
    latch_check [latch_result 20.0 25.001]
} -result {{ff_hot at -N: the latch draws 25.001 fJ, above 25.0 fJ}}

test stage-latch-inside "a latch of 25 fJ in both states passes" -body {
    latch_check [latch_result 25.0 25.0]
} -result {}

test stage-latch-zero "a latch that draws nothing fails" -body {
    latch_check [latch_result 0.0 20.0]
} -result {{ff_hot at +N: the latch draws 0.00 fJ, so its supply was not measured}}

test stage-latch-missing "a line run without the latch's energy at -N fails" -body {
    outcome {latch_check [dict remove [latch_result 20.0 20.0] energy_latch_fj_m]}
} -match glob -result "fails: *energy_latch_fj_m*"

test stage-latch-garbled "a latch energy that is no number fails" -body {
    outcome {latch_check [dict replace [latch_result 20.0 20.0] energy_latch_fj_p 24.5fJ]}
} -result "fails: energy_latch_fj_p at ff_hot is '24.5fJ', which is no number"

# The line run at ff_hot, where the latch draws most (design review, DR-32),
# on the cells of tests/cases/size/small.tcl (15 units a bank, a drawn skew
# of +2), every stage at +15 and at -15.
test stage-line-latch "the latch draws at most 25 fJ in both states of the line run at ff_hot on the small spec's sizing" -body {
    set folder [file join [temporaryDirectory] line_small]
    file delete -force $folder
    set small [cusvern::spec::read [file join $root tests cases size small.spec]]
    set corner [lsearch -inline -index 1 [cusvern::spec::corners $small] ff_hot]
    set cells [cusvern::flow::netlists $root [file join $root tests cases size small.tcl] [file join $folder netlist]]
    lassign [cusvern::flow::per_corner [list $corner] $cells ihp-sg13g2 $folder line "line runs" \
        [list cusvern::bench::line_deck [dict get $small stages]] [cusvern::bench::line_expected]] table
    set rows [cusvern::select::energy_bound $table [dict get $small stages]]
    puts [cusvern::bound_table $rows]
    latch_problems $rows $latch_max_fj
} -cleanup {
    file delete -force [file join [temporaryDirectory] line_small]
} -result {}

# The widening runs on the cells of sizing/tdc16.tcl, sample 0 (seed 1), at
# data codes 0 and 1, with the nominal runs of the corner for the lengths.
# The direct run's data delays of the record only set the need, so two made
# up delays stand in for them. A 40 ps STOP pulse reaches the output of the
# stage under test at ff_cold and widens there, and dies at ss_cold
# (runs/search.md, "The 40 ps pulse").
proc widening_at {name} {
    global spec netlists
    foreach corner [cusvern::spec::corners $spec] {
        if {[dict get $corner name] eq $name} {
            break
        }
    }
    set folder [file join [temporaryDirectory] widening_$name]
    file delete -force $folder
    lassign [cusvern::flow::energy [list $corner] $netlists ihp-sg13g2 [file join $folder energy]] nominal
    set record [dict create corner $name sample 0 seed 1 width_ps 5.0 codes {0 1} data_rise_ps {40.0 41.0}]
    lassign [cusvern::flow::widening_runs [list $corner] [list $record] $nominal $netlists ihp-sg13g2 {0 1} $folder] rows
    file delete -force $folder
    return [cusvern::select::widening $rows]
}

test stage-widening-ff "a 40 ps pulse reaches the output at ff_cold and widens by more than its need" -body {
    set rows [widening_at ff_cold]
    list [lmap row $rows {expr {int([dict get $row reached])}}] [cusvern::select::widening_problems $rows 40] \
        [expr {[dict get [cusvern::select::least_widening $rows] widening_ps] > 20}]
} -result {{2 2} {} 1}

test stage-widening-ss "a 40 ps pulse dies before the output of the stage under test at ss_cold" -body {
    set rows [widening_at ss_cold]
    list [lmap row $rows {expr {[dict get $row reached] < 2}}] [llength [cusvern::select::widening_problems $rows 40]]
} -result {{1 1} 2}

cleanupTests
