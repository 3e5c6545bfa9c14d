package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cusvern]
package require cusvern

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "fails: $result"
    }
    return $result
}

# a coverage-table row with the fields that the flow prints
proc table_row {corner sample margin {covered 1}} {
    dict create corner $corner sample $sample seed [expr {$sample + 1}] correction_ps 1.0 scaled_ps 2.0 \
        reach_clock_ps 6.0 reach_data_ps 6.0 spare_clock_ps 5.0 spare_data_ps 5.0 margin_units $margin covered $covered \
        step_min_ps 0.7 step_max_ps 0.9 widen_min_ps 1.0
}

set tt [dict create name tt process tt vdd 1.2 temp 27]
set fast [dict create name ff_cold process ff vdd 1.32 temp -40]

# codes and seeds

test flow-codes "codes run from the first positive one, 0 left out" -body {
    list [cusvern::flow::codes 1 4] [cusvern::flow::codes 0 2] [cusvern::flow::codes 5 4]
} -result {{1 2 3 4} {1 2} {}}

test flow-seeds "seeds follow the first" -body {
    cusvern::flow::seeds 31 3
} -result {31 32 33}

# uncovered samples and the margin table

test flow-uncovered "only rows not covered are listed" -body {
    set table [list [table_row tt 0 2] [table_row tt 1 -1 0] [table_row tt 2 0]]
    lmap row [cusvern::flow::uncovered $table] {dict get $row sample}
} -result 1

test flow-margin-table-least "the least margin of each corner is shown, in both orders" -body {
    set first [list [table_row tt 0 1] [table_row tt 1 4] [table_row ff_cold 0 6] [table_row ff_cold 1 3]]
    set second [list [table_row tt 1 4] [table_row tt 0 1] [table_row ff_cold 1 3] [table_row ff_cold 0 6]]
    set lines {}
    foreach table [list $first $second] {
        foreach line [lrange [split [cusvern::flow::margin_table $table [list $tt $fast]] \n] 2 end] {
            lappend lines [lrange $line 0 3]
        }
    }
    set lines
} -result {{tt 2 1 0} {ff_cold 2 3 1} {tt 2 1 0} {ff_cold 2 3 1}}

test flow-margin-table-empty-corner "a corner without rows fails" -body {
    outcome {cusvern::flow::margin_table [list [table_row tt 0 1]] [list $tt $fast]}
} -match glob -result "fails: *"

test flow-row-text "a row names its corner, sample, seed and margin" -body {
    cusvern::flow::row_text [table_row tt 3 -2 0]
} -result {tt sample 3 (seed 4): correction 1.00 ps, scaled 2.00 ps, reach with the spare unit 5.00 ps clock, 5.00 ps data, margin -2 units}

test flow-row-text-whole "a row without a spare unit names the whole reach" -body {
    cusvern::flow::row_text [dict replace [table_row tt 3 2 0] reach_clock_ps 5.0 reach_data_ps 5.0 scaled_ps 1.0]
} -result {tt sample 3 (seed 4): correction 1.00 ps, whole reach 5.00 ps clock, 5.00 ps data, margin 2 units}

# settling the count over direct runs {bank {bank run least}}
proc direct_entry {bank count {covered 1}} {
    dict create bank $bank run [dict create table [list [table_row tt 0 [expr {$bank - $count + 1}] $covered]]] \
        least [dict create count $count]
}

proc runs_of {args} {
    set runs [dict create]
    foreach {bank count} $args {
        dict set runs $bank [direct_entry $bank $count [expr {$count <= $bank}]]
    }
    return $runs
}

test flow-settled-own "a run that asks for its own count settles" -body {
    dict get [cusvern::flow::settled [runs_of 30 34 34 34]] bank
} -result 34

test flow-settled-below "a run that asks for less settles when one unit fewer asks for more, in both orders" -body {
    list [dict get [cusvern::flow::settled [runs_of 36 37 37 36]] bank] [dict get [cusvern::flow::settled [runs_of 37 36 36 37]] bank]
} -result {37 37}

test flow-settled-unproven "a run that asks for less without a run of one unit fewer does not settle" -body {
    cusvern::flow::settled [runs_of 30 34 34 32]
} -result {}

test flow-settled-growing "runs that always ask for more do not settle" -body {
    list [cusvern::flow::settled [runs_of 27 34 34 40 40 47]] [cusvern::flow::asked [runs_of 27 34 34 40]]
} -result {{} {27 asks for 34, 34 asks for 40}}

test flow-settled-uncovered "a run with an uncovered sample never settles, even when it asks for its own count" -body {
    set runs [dict create 20 [direct_entry 20 20 0]]
    cusvern::flow::settled $runs
} -result {}

test flow-next-asked "the count that a table asks for is run next" -body {
    cusvern::flow::next_bank [runs_of 42 46] 46
} -result 46

test flow-next-bisect "a table that asks for a count already run halves the gap, in both orders" -body {
    list [cusvern::flow::next_bank [runs_of 42 46 46 42] 42] [cusvern::flow::next_bank [runs_of 46 42 42 46] 42]
} -result {44 44}

test flow-next-adjacent "nothing is left once the gap is one unit" -body {
    cusvern::flow::next_bank [runs_of 43 45 44 40] 40
} -result {}

test flow-next-below-covering "a covering run that asks for less runs that count" -body {
    cusvern::flow::next_bank [runs_of 46 42] 42
} -result 42

test flow-next-one-fewer "a covering run whose ask was run covering tries one unit fewer" -body {
    cusvern::flow::next_bank [runs_of 46 40 40 40] 40
} -result 39

test flow-next-greatest-short "the gap starts at the greatest bank that did not cover, in both orders" -body {
    list [cusvern::flow::next_bank [runs_of 30 34 34 38 40 35] 33] [cusvern::flow::next_bank [runs_of 40 35 34 38 30 34] 33]
} -result {37 37}

test flow-next-least-covering "the gap ends at the least bank that covered, in both orders" -body {
    list [cusvern::flow::next_bank [runs_of 50 44 46 44 42 47] 47] [cusvern::flow::next_bank [runs_of 42 47 46 44 50 44] 47]
} -result {44 44}

# command line, without simulation

test flow-usage-none "no command gives the usage" -body {
    outcome {cusvern::main {}}
} -match glob -result "fails: no command given*usage:*"

test flow-usage-unknown "an unknown command fails" -body {
    outcome {cusvern::main {resize x.spec}}
} -match glob -result "fails: unknown command 'resize'*"

test flow-usage-workers "a garbled worker count fails" -body {
    list [outcome {cusvern::options size {x.spec --workers two}}] [outcome {cusvern::options size {x.spec --workers 0}}]
} -match glob -result {{fails: --workers takes a count of at least 1, not 'two'*} {fails: --workers takes*}}

test flow-usage-check-prove "prove takes no --check" -body {
    outcome {cusvern::options prove {x.spec --check}}
} -match glob -result "fails: prove takes no --check*"

test flow-usage-two-specs "a second spec fails" -body {
    outcome {cusvern::options size {a.spec b.spec}}
} -match glob -result "fails: unexpected argument 'b.spec'*"

test flow-usage-no-spec "options without a spec fail" -body {
    outcome {cusvern::options prove {--resume}}
} -match glob -result "fails: no spec file given*"

test flow-usage-path "--out without a path fails" -body {
    outcome {cusvern::options size {x.spec --out}}
} -match glob -result "fails: --out takes a path*"

test flow-options "every option is read" -body {
    cusvern::options prove {x.spec --workers 3 --out o --sizing s.tcl --resume}
} -result {check 0 workers 3 out o sizing s.tcl spec x.spec resume 1 over_energy 0 samples 0 mismatch all}

test flow-options-energy "size takes --over-energy and prove does not" -body {
    list [dict get [cusvern::options size {x.spec --over-energy}] over_energy] \
        [outcome {cusvern::options prove {x.spec --over-energy}}]
} -match glob -result {1 {fails: prove takes no --over-energy*}}

test flow-options-samples "unit takes --samples and size does not" -body {
    list [dict get [cusvern::options unit {x.spec --samples}] samples] \
        [outcome {cusvern::options size {x.spec --samples}}]
} -match glob -result {1 {fails: size takes no --samples*}}

test flow-options-mismatch "unit takes --mismatch latch or stage with --samples, and nothing else" -body {
    list [dict get [cusvern::options unit {x.spec --samples --mismatch latch}] mismatch] \
        [dict get [cusvern::options unit {x.spec --mismatch stage --samples}] mismatch] \
        [outcome {cusvern::options unit {x.spec --samples --mismatch all}}] \
        [outcome {cusvern::options unit {x.spec --mismatch latch}}] \
        [outcome {cusvern::options size {x.spec --samples --mismatch latch}}]
} -match glob -result {latch stage {fails: --mismatch takes latch or stage, not 'all'*} {fails: --mismatch needs --samples*} {fails: size takes no --samples*}}

# a copy of a netlist without mismatch
proc netlist_copy {text} {
    set path [file join [temporaryDirectory] flow_mismatch.spice]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

test flow-without-mismatch "every kit device of the copy draws no mismatch, and nothing else changes" -body {
    set path [netlist_copy ".subckt cell A B VDD VSS\nXM1 A B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\nXM2 A B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1\nC1 A VSS 1f\n.ends\n"]
    set copy [cusvern::flow::without_mismatch $path [file join [temporaryDirectory] flow_mismatch_out]]
    set file [open $copy]
    set text [read $file]
    close $file
    list [regexp -all -line {mm_ok=0$} $text] [regexp -all -line {^C1 A VSS 1f$} $text] [string equal [file tail $copy] flow_mismatch.spice]
} -result {2 1 1}

test flow-without-mismatch-set "a device that sets mm_ok already fails" -body {
    set path [netlist_copy "XM1 A B VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=1\n"]
    outcome {cusvern::flow::without_mismatch $path [file join [temporaryDirectory] flow_mismatch_out]}
} -match glob -result "fails: *sets mm_ok already*"

test flow-without-mismatch-none "a netlist without a kit device fails" -body {
    set path [netlist_copy ".subckt cell A B\nR1 A B 1k\n.ends\n"]
    outcome {cusvern::flow::without_mismatch $path [file join [temporaryDirectory] flow_mismatch_out]}
} -match glob -result "fails: *holds no kit device"

test flow-without-mismatch-wrapped "a kit device whose model stands on a continuation line fails" -body {
    set path [netlist_copy "XM1 A B VSS VSS sg13_lv_nmos w=0.30u l=0.13u\nXM2 A B VSS\n+ VSS sg13_lv_nmos w=0.30u l=0.13u\n"]
    outcome {cusvern::flow::without_mismatch $path [file join [temporaryDirectory] flow_mismatch_out]}
} -match glob -result "fails: *not of the form X NAME D G S B MODEL"

test flow-without-mismatch-missing "a missing netlist fails" -body {
    outcome {cusvern::flow::without_mismatch [file join [temporaryDirectory] no_such.spice] [file join [temporaryDirectory] flow_mismatch_out]}
} -match glob -result "fails: no netlist at *"

test flow-without-mismatch-committed "the committed stage netlist gets one mm_ok a device" -body {
    set stage [file join $root build netlist tdc_stage.spice]
    set copy [cusvern::flow::without_mismatch $stage [file join [temporaryDirectory] flow_mismatch_out]]
    set file [open $copy]
    set text [read $file]
    close $file
    expr {[regexp -all -line {sg13_lv_[np]mos .* mm_ok=0$} $text] == [regexp -all -line {^X\S+ .*sg13_lv_[np]mos } $text]
        && [regexp -all -line {mm_ok=0$} $text] > 16}
} -result 1

test flow-without-mismatch-latch "every one of the 36 devices of the committed latch netlist gets mm_ok" -body {
    set latch [file join $root build netlist tdc_latch.spice]
    set copy [cusvern::flow::without_mismatch $latch [file join [temporaryDirectory] flow_mismatch_out]]
    set file [open $copy]
    set text [read $file]
    close $file
    list [regexp -all -line {^X\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos .* mm_ok=0$} $text] [regexp -all -line {sg13_lv_[np]mos} $text] \
        [regexp -line {^\.subckt tdc_latch C D K Q VDD VSS$} $text]
} -result {36 36 1}

# With --mismatch latch the stage netlist is copied without mismatch, so
# every tdc_stage instance of the bench, the two extra clock elements
# included, draws none; with --mismatch stage they all draw theirs.
test flow-without-mismatch-capture "the extra clock elements of the stage bench are tdc_stage instances" -body {
    set ports [cusvern::bench::ports [file join $root build netlist tdc_stage.spice] tdc_stage]
    set circuit [cusvern::bench::circuit $ports]
    list [regexp -all -line {^xcapture(_next)? .* tdc_stage$} $circuit] [regexp -all -line {^x\S+ .* tdc_latch$} $circuit] \
        [regexp -all -line {^x} $circuit]
} -result {2 4 9}
file delete -force [file join [temporaryDirectory] flow_mismatch.spice] [file join [temporaryDirectory] flow_mismatch_out]

# prove stops on a sizing that it cannot prove, before any simulation
set folder [file join [temporaryDirectory] flow]
file delete -force $folder
file mkdir $folder
set spec [file join $root tests cases size small.spec]

proc sizing_file {name text} {
    set path [file join $::folder $name]
    set file [open $path w]
    puts $file $text
    close $file
    return $path
}

test flow-prove-no-count "a sizing without trim_n fails" -body {
    set path [sizing_file no_count.tcl "set skew_units 0\nset unit_w 0.3\nset unit_l 0.2"]
    outcome {cusvern::main [list prove $spec --sizing $path --out [file join $folder out]]}
} -match glob -result "fails: *does not set trim_n"

test flow-unit-no-count "unit fails on a sizing without trim_n" -body {
    set path [sizing_file unit_no_count.tcl "set skew_units 0\nset unit_w 0.3\nset unit_l 0.2"]
    outcome {cusvern::main [list unit $spec --sizing $path --out [file join $folder unit]]}
} -match glob -result "fails: *does not set trim_n"

test flow-unit-narrow "unit fails on a unit whose half-width copy cannot be drawn" -body {
    set path [sizing_file unit_narrow.tcl "set trim_n 4\nset skew_units 0\nset unit_w 0.25\nset unit_l 0.2"]
    outcome {cusvern::main [list unit $spec --sizing $path --out [file join $folder unit]]}
} -match glob -result "fails: *unit_w is 0.25 um, below 0.30 um"

test flow-prove-one-unit "a bank of one unit leaves nothing for the run with one fewer" -body {
    set path [sizing_file one.tcl "set trim_n 1\nset skew_units 0\nset unit_w 0.3\nset unit_l 0.2"]
    outcome {cusvern::main [list prove $spec --sizing $path --out [file join $folder out]]}
} -match glob -result "fails: *sets trim_n to 1, and the run with one unit fewer needs at least 2"

test flow-prove-garbled-count "a count that is no whole number fails" -body {
    set path [sizing_file garbled.tcl "set trim_n 3.5\nset skew_units 0\nset unit_w 0.3\nset unit_l 0.2"]
    outcome {cusvern::main [list prove $spec --sizing $path --out [file join $folder out]]}
} -match glob -result "fails: *sets trim_n to 3.5*"

file delete -force $folder
cleanupTests
