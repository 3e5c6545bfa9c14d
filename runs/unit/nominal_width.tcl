# Prints the crossing skew and the code width at the latch decisions of the
# stage bench's nominal deck at tt, without mismatch, on sizing/tdc16.tcl with
# 0 and 4 clock skew units: the deck of the test stage-width-nominal in
# tests/stage.test. Run from the repository after make netlist:
#   tclsh runs/unit/nominal_width.tcl FOLDER
# It writes its runs into FOLDER, which it empties first.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh runs/unit/nominal_width.tcl FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root cusvern]
package require cusvern

set spec [cusvern::spec::read [file join $root spec tdc16.spec]]
set tt [lindex [cusvern::spec::corners $spec] 0]
set netlists [list [file join $root build netlist tdc_stage.spice] [file join $root build netlist tdc_latch.spice]]
foreach netlist $netlists {
    if {![file exists $netlist]} {
        puts stderr "no netlist at $netlist: run make netlist first"
        exit 1
    }
}
set sizing [file join $root sizing tdc16.tcl]
set sizes [cusvern::sizing::read $sizing {unit_w unit_l trim_n}]
set unit [list [dict get $sizes unit_w] [dict get $sizes unit_l]]
set candidates [cusvern::characterise::candidates {*}$unit]

file delete -force $folder
file mkdir $folder
lassign [cusvern::characterise::corners [list $tt] $netlists ihp-sg13g2 [list $unit] $unit $folder 2] fits
set figures [dict get $fits tt]

foreach skew_units {0 4} {
    set skewed [file join $folder skew$skew_units.tcl]
    cusvern::sizing::write $skewed [list "runs/unit/nominal_width.tcl: $skew_units clock skew units"] \
        [dict replace [cusvern::sizing::read_all $sizing] skew_units $skew_units]
    set skewed_netlists [cusvern::flow::netlists $root $skewed [file join $folder netlists$skew_units]]
    set deck [cusvern::bench::sample_deck $tt $skewed_netlists ihp-sg13g2 $candidates "" $figures]
    set run [file join $folder nominal$skew_units]
    cusvern::runner::write_manifest $run.manifest [list [cusvern::runner::job $run $deck ihp-sg13g2]]
    cusvern::runner::pool $run.manifest 1 "nominal run"
    set result [cusvern::runner::result $run [cusvern::bench::sample_expected $candidates]]
    set width [expr {[dict get $result threshold_q_ps] - [dict get $result threshold_q_prev_ps]}]
    set skew [expr {[dict get $result skew_out_ps] - [dict get $result skew_in_ps]}]
    puts [format "skew units %d: crossing skew %.3f ps, code width %.3f ps" $skew_units $skew $width]
}
