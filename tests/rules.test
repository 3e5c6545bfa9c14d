package require tcltest
namespace import tcltest::*

# The sizing rules of DR-23, DR-25, DR-28 and DR-29: the energy bound over
# the two one-bank states, the recovery after the shortest low time, the
# widening of a narrow pulse, and the pick of the least energy among the
# element sizes that pass.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cusvern]
package require cusvern
set cases [file join $root tests cases rules]

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "fails: $result"
    }
    return $result
}

proc read_case {name} {
    global cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

# a line-run result at one corner with the given energies of the stage, its
# latch and the two extra clock elements in both states, and a recovery that
# passes
proc line_result {plus_stage plus_latch minus_stage minus_latch {plus_capture 40.0} {minus_capture 40.0}} {
    set result [dict create]
    foreach sign {p m} stage [list $plus_stage $minus_stage] latch [list $plus_latch $minus_latch] \
            capture [list $plus_capture $minus_capture] {
        dict set result energy_stage_fj_$sign $stage
        dict set result energy_latch_fj_$sign $latch
        dict set result energy_capture_fj_$sign $capture
        foreach line {clock data} {
            dict set result shrink_${line}_ps_$sign 200.0
            dict set result low_${line}_ps_$sign 2180.0
            dict set result out_low_${line}_ps_$sign 1780.0
        }
        dict set result width_paused_ps_$sign 30.0
        dict set result width_recovered_ps_$sign 30.0
    }
    return $result
}

proc problems_at {results} {
    cusvern::select::recovery_problems [cusvern::select::recovery $results 200] 0.5 1000
}

proc bound_at {results} {
    set row [lindex [cusvern::select::energy_bound $results 16] 0]
    list [dict get $row state] [format %.3f [dict get $row bound_pj]]
}

# energy bound, 16 stages

test rules-bound-plus "the bound takes every stage at +N where it draws more" -body {
    # 16 x 95 + 40 fJ against 16 x 93 + 40 fJ
    bound_at [dict create ff_cold [line_result 80.0 15.0 79.0 14.0]]
} -result {+N 1.560}

test rules-bound-minus "the bound takes every stage at -N where it draws more" -body {
    bound_at [dict create ff_cold [line_result 79.0 14.0 80.0 15.0]]
} -result {-N 1.560}

test rules-bound-not-summed "the bound is one state, not both banks together" -body {
    bound_at [dict create tt [line_result 60.0 10.0 50.0 10.0]]
} -result {+N 1.160}

test rules-bound-capture-once "the two extra clock elements count once a conversion, not once a stage" -body {
    # 16 x (60 + 10) + 50 fJ; once a stage would give 1.920 pJ, left out 1.120 pJ
    bound_at [dict create tt [line_result 60.0 10.0 60.0 10.0 50.0 50.0]]
} -result {+N 1.170}

test rules-bound-capture-decides "the extra clock elements decide the larger state, in both orders" -body {
    # 16 x 95 + 20 = 1540 fJ against 16 x 94 + 40 = 1544 fJ
    list [bound_at [dict create ff_hot [line_result 80.0 15.0 80.0 14.0 20.0 40.0]]] \
        [bound_at [dict create ff_hot [line_result 80.0 14.0 80.0 15.0 40.0 20.0]]]
} -result {{-N 1.544} {+N 1.544}}

test rules-bound-latch-decides "the latch of each stage decides the larger state, in both orders" -body {
    # 16 x (78 + 16) + 40 = 1544 fJ against 16 x (79 + 14.5) + 40 = 1536 fJ
    list [bound_at [dict create ff_hot [line_result 78.0 16.0 79.0 14.5]]] \
        [bound_at [dict create ff_hot [line_result 79.0 14.5 78.0 16.0]]]
} -result {{+N 1.544} {-N 1.544}}

test rules-bound-parts "every part of both states stays in the row, with each state's conversion" -body {
    set row [lindex [cusvern::select::energy_bound [dict create ff_hot [line_result 80.0 15.0 79.0 14.0 20.0 30.0]] 16] 0]
    lmap key {stage_p_fj latch_p_fj capture_p_fj conversion_p_pj stage_m_fj latch_m_fj capture_m_fj conversion_m_pj} {
        format %.3f [dict get $row $key]
    }
} -result {80.000 15.000 20.000 1.540 79.000 14.000 30.000 1.518}

test rules-bound-past "a bound 1 fJ a conversion over the budget fails, naming the corner and state" -body {
    # 16 x 103.8125 + 40 fJ = 1.701 pJ against 1.7 pJ
    cusvern::select::bound_problems [cusvern::select::energy_bound [dict create ff_cold [line_result 93.8125 10.0 90.0 10.0]] 16] 1.7
} -result {{ff_cold: every stage at +N draws 1.701 pJ a conversion, above 1.7 pJ}}

test rules-bound-past-capture "a bound that only the extra clock elements take 1 fJ over the budget fails" -body {
    # 16 x 100 + 101 fJ = 1.701 pJ
    cusvern::select::bound_problems [cusvern::select::energy_bound [dict create ff_cold [line_result 90.0 10.0 90.0 10.0 40.0 101.0]] 16] 1.7
} -result {{ff_cold: every stage at -N draws 1.701 pJ a conversion, above 1.7 pJ}}

test rules-bound-inside "a bound 1 fJ a conversion under the budget passes" -body {
    # 16 x 103.6875 + 40 fJ = 1.699 pJ
    cusvern::select::bound_problems [cusvern::select::energy_bound [dict create ff_cold [line_result 90.0 10.0 93.6875 10.0]] 16] 1.7
} -result {}

test rules-bound-missing "a line run without the latch's energy at -N fails" -body {
    outcome {cusvern::select::energy_bound [dict create tt [dict remove [line_result 60.0 10.0 50.0 10.0] energy_latch_fj_m]] 16}
} -match glob -result "fails: *energy_latch_fj_m*"

test rules-bound-missing-capture "a line run without the extra clock elements' energy at +N fails" -body {
    outcome {cusvern::select::energy_bound [dict create tt [dict remove [line_result 60.0 10.0 50.0 10.0] energy_capture_fj_p]] 16}
} -match glob -result "fails: *energy_capture_fj_p*"

test rules-bound-garbled "a stage energy that is no number fails" -body {
    outcome {cusvern::select::energy_bound [dict create tt [dict replace [line_result 60.0 10.0 50.0 10.0] energy_stage_fj_p nan]] 16}
} -match glob -result "fails: energy_stage_fj_p at tt is 'nan', which is no number"

test rules-bound-garbled-capture "an energy of the extra clock elements that is no number fails" -body {
    outcome {cusvern::select::energy_bound [dict create tt [dict replace [line_result 60.0 10.0 50.0 10.0] energy_capture_fj_m 12fJ]] 16}
} -match glob -result "fails: energy_capture_fj_m at tt is '12fJ', which is no number"

test rules-bound-greatest "the greatest bound is picked from corners in both orders" -body {
    set low [list tt [line_result 60.0 10.0 50.0 10.0]]
    set high [list ff_cold [line_result 80.0 15.0 79.0 14.0]]
    lmap order [list [concat $low $high] [concat $high $low]] {
        dict get [cusvern::fit::greatest [cusvern::select::energy_bound $order 16] bound_pj] corner
    }
} -result {ff_cold ff_cold}

# recovery

test rules-recovery-log "the line run of the wider restoring devices at ss_cold recovers" -body {
    set figures [cusvern::runner::parse [read_case line_ss_cold.txt] [cusvern::bench::line_expected] line_ss_cold.txt]
    set rows [cusvern::select::recovery [dict create ss_cold $figures] 200]
    list [llength $rows] [format %.4f [dict get [lindex $rows 0] change_ps]] [problems_at [dict create ss_cold $figures]]
} -result {2 0.0000 {}}

test rules-bound-log "the line run at ss_cold gives a bound with the extra clock elements counted once" -body {
    set figures [cusvern::runner::parse [read_case line_ss_cold.txt] [cusvern::bench::line_expected] line_ss_cold.txt]
    set row [lindex [cusvern::select::energy_bound [dict create ss_cold $figures] 16] 0]
    list [dict get $row state] [format %.3f [dict get $row conversion_p_pj]] [format %.3f [dict get $row bound_pj]]
} -result {-N 0.992 1.065}

test rules-recovery-log-missing "a line run log without a figure fails" -body {
    set text [string map {"width_recovered_ps_m = -6.62914\n" ""} [read_case line_ss_cold.txt]]
    outcome {cusvern::runner::parse $text [cusvern::bench::line_expected] case}
} -result "fails: case: no line width_recovered_ps_m = value"

test rules-recovery-log-garbled "a line run log with a figure that is no number fails" -body {
    set text [string map {"low_clock_ps_p = 2460.7" "low_clock_ps_p = 2460.7ps"} [read_case line_ss_cold.txt]]
    outcome {cusvern::runner::parse $text [cusvern::bench::line_expected] case}
} -result "fails: case: low_clock_ps_p = 2460.7ps is no number"

foreach {name change} {past-up 0.501 past-down -0.501} {
    test rules-recovery-$name "a code width that moves by $change ps after the shortest low time fails" -body {
        problems_at [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] width_recovered_ps_p [expr {30.0 + $change}]]]
    } -result [list [format "ss_cold at +N: the code width moves by %+.3f ps after the shortest low time, more than 0.5 ps" $change]]
}

foreach {name change} {inside-up 0.499 inside-down -0.499} {
    test rules-recovery-$name "a code width that moves by $change ps passes" -body {
        problems_at [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] width_recovered_ps_m [expr {30.0 + $change}]]]
    } -result {}
}

test rules-recovery-reset-past "a clock node low for 999 ps before the next conversion fails" -body {
    problems_at [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] out_low_clock_ps_m 999.0]]
} -result {{ss_cold at -N: the clock node of the last stage is low for 999 ps before the next conversion, less than 1000 ps}}

test rules-recovery-reset-inside "a clock node low for 1000 ps passes" -body {
    problems_at [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] out_low_clock_ps_m 1000.0]]
} -result {}

test rules-recovery-held "a line whose low time the deck had to hold does not restore, whatever its widths" -body {
    # 2 x 300 + 200 = 800 ps would reach the output of the stage under test
    problems_at [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] shrink_clock_ps_p 300.0 low_clock_ps_p 799.0]]
} -result {{ss_cold at +N: the lines do not restore in time, the low time left at the last stage but one is 799 ps on the clock line and 2180 ps on the data line, elements shortening it by 300 and 200 ps}}

test rules-recovery-not-held "a low time that reaches the output exactly is not held" -body {
    problems_at [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] shrink_clock_ps_p 300.0 low_clock_ps_p 800.0]]
} -result {}

test rules-recovery-garbled "a recovery figure that is no number fails" -body {
    outcome {problems_at [dict create tt [dict replace [line_result 50.0 8.0 50.0 8.0] out_low_data_ps_p -]]}
} -result "fails: out_low_data_ps_p at tt is '-', which is no number"

# widening

proc coverage_row {scaled margin} {
    dict create corner tt sample 0 scaled_ps $scaled margin_units $margin
}

test rules-widening-codes "the widening runs up to the largest data code that a scaled sample needs, in both orders" -body {
    set first [list [coverage_row -8.0 9] [coverage_row -3.0 12] [coverage_row 5.0 2]]
    list [cusvern::select::widening_codes $first 15] [cusvern::select::widening_codes [lreverse $first] 15]
} -result {{0 1 2 3 4 5 6} {0 1 2 3 4 5 6}}

test rules-widening-codes-clamp "a sample that needs more than the bank takes the widening to the bank's last code" -body {
    cusvern::select::widening_codes [list [coverage_row -30.0 -3] [coverage_row -3.0 12]] 4
} -result {0 1 2 3 4}

test rules-widening-codes-clock "without a data correction the widening runs at codes 0 and 1" -body {
    cusvern::select::widening_codes [list [coverage_row 5.0 2] [coverage_row 0.5 10]] 15
} -result {0 1}

# a widening record of one sample at codes 0 to 2: data delays 50, 51, 52 ps,
# a code-0 width of 12 ps, so the need is 13, 12 and 11 ps
proc widen_record {reached outs} {
    dict create corner ss_cold sample 3 seed 4 width_ps 12.0 codes {0 1 2} rise_ps {50.0 51.0 52.0} \
        reached $reached pulse_in_ps {150.0 150.0 150.0} pulse_out_ps $outs
}

test rules-widening-need "the need is the code width at the data code plus its step" -body {
    lmap row [cusvern::select::widening [list [widen_record {2 2 2} {300.0 300.0 300.0}]]] {
        format %.2f [dict get $row need_ps]
    }
} -result {13.00 12.00 11.00}

test rules-widening-need-steps "the step of the need is that of its own code, and that of code 1 at code 0" -body {
    set record [dict replace [widen_record {2 2 2} {300.0 300.0 300.0}] rise_ps {50.0 51.5 52.0}]
    lmap row [cusvern::select::widening [list $record]] {
        format %.2f [dict get $row need_ps]
    }
} -result {13.50 12.00 10.50}

test rules-widening-no-width "a pulse that reached the output without a width fails" -body {
    outcome {cusvern::select::widening [list [widen_record {2 2 2} {300.0 -1 300.0}]]}
} -result "fails: ss_cold sample 3 at data code 1: the pulse reached the output, but its output width is -1 ps"

test rules-widening-past "a widening 0.01 ps short of the need fails, naming sample, code and corner" -body {
    cusvern::select::widening_problems [cusvern::select::widening [list [widen_record {2 2 2} {300.0 161.99 300.0}]]] 40
} -result {{ss_cold sample 3 (seed 4) at data code 1: the data element widens the pulse by 11.99 ps, less than the code width plus one step, 12.00 ps}}

test rules-widening-inside "a widening 0.01 ps over the need passes" -body {
    cusvern::select::widening_problems [cusvern::select::widening [list [widen_record {2 2 2} {163.01 162.01 161.01}]]] 40
} -result {}

test rules-widening-died "a pulse that dies in the driver or in the stage fails" -body {
    cusvern::select::widening_problems [cusvern::select::widening [list [widen_record {2 1 0} {300.0 -1 -1}]]] 40
} -result {{ss_cold sample 3 (seed 4) at data code 1: a STOP pulse of 40 ps dies in the data element} {ss_cold sample 3 (seed 4) at data code 2: a STOP pulse of 40 ps dies in the driver, before the stage}}

test rules-widening-garbled-reached "a record of where the pulse got to that is none of 0, 1 and 2 fails" -body {
    outcome {cusvern::select::widening [list [widen_record {2 3 2} {300.0 300.0 300.0}]]}
} -result "fails: ss_cold sample 3 at data code 1: where the pulse got to is '3', not 0, 1 or 2"

test rules-widening-garbled-width "an output width that is no number fails" -body {
    outcome {cusvern::select::widening [list [widen_record {2 2 2} {300.0 x 300.0}]]}
} -result "fails: the output pulse of ss_cold sample 3 at code 1 is 'x', which is no number"

test rules-widening-missing "a record with a width missing for a code fails" -body {
    outcome {cusvern::select::widening [list [widen_record {2 2 2} {300.0 300.0}]]}
} -result "fails: ss_cold sample 3: 2 of pulse_out_ps for 3 codes"

test rules-widening-least "the least widening margin is picked in both orders, pulses that died left out" -body {
    set rows [cusvern::select::widening [list [widen_record {2 2 1} {200.0 170.0 -1}]]]
    list [dict get [cusvern::select::least_widening $rows] code] [dict get [cusvern::select::least_widening [lreverse $rows]] code] \
        [cusvern::select::least_widening [lrange $rows 2 2]]
} -result {1 1 {}}

# the pick among element sizes

proc tried {name passed energy} {
    dict create name $name passed $passed energy_pj $energy
}

test rules-pick-least "the least energy among the sizes that passed is kept, in both orders" -body {
    set rows [list [tried wide 1 1.62] [tried narrow 1 1.55] [tried start 0 1.40]]
    list [dict get [cusvern::select::least_energy $rows] name] [dict get [cusvern::select::least_energy [lreverse $rows]] name]
} -result {narrow narrow}

test rules-pick-none "no size that passed leaves nothing to keep" -body {
    cusvern::select::least_energy [list [tried start 0 1.40] [tried wide 0 ""]]
} -result {}

test rules-pick-garbled "a passing size without a number for its energy fails" -body {
    outcome {cusvern::select::least_energy [list [tried wide 1 1.62] [tried narrow 1 -]]}
} -result "fails: energy_pj = '-' is no number"

# tables

test rules-bound-table "the energy table prints the stage, latch and extra clock elements of both states, the bound on the larger" -body {
    # 16 x 103.5 + 34 fJ = 1.690 pJ, printed with its last zero
    set rows [cusvern::select::energy_bound [dict create ff_hot [line_result 80.0 15.0 79.0 24.5 20.0 34.0]] 16]
    lrange [split [cusvern::bound_table $rows] \n] 2 end
} -result {{ff_hot       +N     80.00     15.00     20.00       1.540          } {ff_hot       -N     79.00     24.50     34.00       1.690     1.690}}

test rules-recovery-table "the recovery table prints the change with its sign and a held line without figures" -body {
    set results [dict create ss_cold [dict replace [line_result 50.0 8.0 50.0 8.0] width_recovered_ps_m 29.75 \
        shrink_clock_ps_p 300.0 low_clock_ps_p 799.0]]
    set lines [split [cusvern::recovery_table [cusvern::select::recovery $results 200]] \n]
    list [regexp {^ss_cold +\+N +799 +2180 +held +held +30\.000 +30\.000 +-$} [lindex $lines 2]] \
        [regexp {^ss_cold +-N +2180 +2180 +1780 +1780 +30\.000 +29\.750 +-0\.250$} [lindex $lines 3]]
} -result {1 1}

test rules-search-table "the search table keeps the formats of its figures and says how a size ended" -body {
    set rows [list [dict create name lean passed 1 over 0 count 14 skew 2 need 0.41 energy_pj 1.7 recovery_ps 0.0 \
            recovery_held 0 widening_ps 61.2 widening_died 0 stopped ""] \
        [dict create name start passed 0 over 0 count "" skew "" need 0.58 energy_pj "" recovery_ps "" \
            recovery_held "" widening_ps "" widening_died "" stopped "no candidate can be the unit"] \
        [dict create name slow passed 0 over 0 count 15 skew 0 need 0.40 energy_pj 1.65 recovery_ps 0.01 \
            recovery_held 0 widening_ps 3.0 widening_died 5 stopped "widening"] \
        [dict create name held passed 0 over 0 count 38 skew -4 need 0.38 energy_pj 2.735 recovery_ps 0.002 \
            recovery_held 2 widening_ps "" widening_died "" stopped "recovery"]]
    lrange [split [cusvern::search_table $rows] \n] 2 end
} -result {{lean             14     2   0.410    1.700     0.000     61.20  passed} {start             -     -   0.580        -         -         -  stopped: no candidate can be the unit} {slow             15     0   0.400    1.650     0.010   dies 5x  stopped: widening} {held             38    -4   0.380    2.735   held 2x         -  stopped: recovery}}

# decks

set stage [file join $cases stage.spice]
set corner [dict create name ss_cold process ss vdd 1.08 temp -40]

test rules-line-deck-shared "every stage of the line deck holds the code of the stage under test" -body {
    set deck [cusvern::bench::line_deck 16 $corner [list $stage $stage] ihp-sg13g2]
    lmap name {xdut xdriver xload} {
        regexp -line "^$name \\S+ \\S+ \\S+ \\S+ tc1 tc0 td1 td0 " $deck
    }
} -result {1 1 1}

test rules-line-deck-states "the line deck enables the clock banks, then the data banks, never both" -body {
    set deck [cusvern::bench::line_deck 16 $corner [list $stage $stage] ihp-sg13g2]
    lmap {line source level} [regexp -all -inline -line {^alter (v(?:tc|td)[01]) dc = (0|1.08)$} $deck] {
        string cat $source = $level
    }
} -result {vtc0=0 vtc1=0 vtc0=1.08 vtc1=1.08 vtd0=0 vtd1=0 vtd0=1.08 vtd1=1.08}

test rules-line-deck-energy "the line deck measures the stage, its latch and the extra clock elements over the whole first cycle" -body {
    set deck [cusvern::bench::line_deck 16 $corner [list $stage $stage] ihp-sg13g2]
    lmap source {vsupply_dut vsupply_latch vsupply_capture} {
        regexp -all -line "^meas tran charge_\\S+ integ i\\($source\\) from=0 to=10100p > /dev/null\$" $deck
    }
} -result {2 2 2}

test rules-line-deck-capture "the extra clock elements stand at code 0 in both states, on their own supply" -body {
    set deck [cusvern::bench::line_deck 16 $corner [list $stage $stage] ihp-sg13g2]
    list [regexp -line {^xcapture clock_next clock_capture 0 data_capture vdd vdd vdd vdd vdd_capture 0 tdc_stage$} $deck] \
        [regexp -line {^xcapture_next clock_capture clock_capture_next 0 data_capture_next vdd vdd vdd vdd vdd_capture 0 tdc_stage$} $deck] \
        [regexp -line {^xlatch clock_out data_out clock_capture q vdd_latch 0 tdc_latch$} $deck]
} -result {1 1 1}

test rules-line-deck-low-time "the driver gets the low time left after 14 elements of a 16-stage line" -body {
    set deck [cusvern::bench::line_deck 16 $corner [list $stage $stage] ihp-sg13g2]
    list [regexp -line {^let low_clock_ps_p = 4980 - 14\*shrink_clock_ps_p$} $deck] \
        [regexp -line {^let least = 2\*shrink_clock_ps_p \+ 200$} $deck] \
        [regexp -line {^let edges\[5\] = \(9960 - held\)\*1e-12$} $deck] \
        [regexp -line {^let edges\[6\] = 10000e-12$} $deck]
} -result {1 1 1 1}

test rules-widen-deck-pulse "the widening deck gives STOP a 40 ps pulse at mid-supply and only the data bank a code" -body {
    set nominal [dict create clock_rise_ps 100.0 data_rise_ps 90.0 clock_fall_ps 300.0 data_fall_ps 280.0 \
        clock_fall_ps_all 400.0 data_fall_ps_all 380.0]
    set deck [cusvern::bench::widen_deck $corner [list $stage $stage] ihp-sg13g2 4 $nominal {0 1 2}]
    list [regexp -line {^alter @vstop\[pulse\] = \[ 0 1.08 100p 20p 20p 20p 10n \]$} $deck] \
        [regexp -all -line {^alter vtc} $deck] [regexp -all -line {^alter vtd[01] dc = 0$} $deck] \
        [regexp -line {^\.option seed=4$} $deck]
} -result {1 0 2 1}

cleanupTests
