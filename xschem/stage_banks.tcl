# usage: tclsh xschem/stage_banks.tcl SIZING FOLDER
#
# xschem cannot size a bus from a variable, so make netlist runs it on the copy
# of tdc_stage that this writes into FOLDER, with both banks trim_n units wide
# and the skew units of skew_units added.

set here [file dirname [file normalize [info script]]]
source [file join $here .. cusvern sizing.tcl]

proc fail {message} {
    puts stderr "Error: stage_banks: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc whole_number {path name value} {
    if {![regexp {^[-+]?[0-9]+$} $value]} {
        fail "$path sets $name to '$value', which is no whole number"
    }
    scan $value %d number
    return $number
}

# xschem reads braces and backslashes in a text as markup
proc quoted {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

# one unit on each bus bit, gate on the node, the rest on VSS
set skew_template {T {LABEL} 900 TEXT_Y 0 0 0.4 0.4 {}
N 980 DRAIN_Y 980 Y {lab=VSS}
N 980 Y 980 SOURCE_Y {lab=VSS}
N 980 Y 1040 Y {lab=VSS}
C {lab_pin.sym} 940 Y 0 0 {name=p25 lab=NODE}
C {lab_pin.sym} 1040 Y 2 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 Y 0 0 {name=NAME
l="tcleval([set ::unit_l]u)"
w="tcleval([set ::unit_w]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
}

proc skew_instance {prefix node label y} {
    set name "$prefix\[[expr {abs($::skew_units) - 1}]:0\]"
    return [string map [list LABEL $label TEXT_Y [expr {$y - 110}] DRAIN_Y [expr {$y - 30}] \
        SOURCE_Y [expr {$y + 30}] NODE $node NAME $name Y $y] $::skew_template]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh xschem/stage_banks.tcl SIZING FOLDER"
}
lassign $argv sizing folder

if {[catch {cusvern::sizing::read $sizing {trim_n skew_units}} sizes]} {
    fail $sizes
}
set trim_n [whole_number $sizing trim_n [dict get $sizes trim_n]]
set skew_units [whole_number $sizing skew_units [dict get $sizes skew_units]]
if {$trim_n < 1} {
    fail "$sizing sets trim_n to $trim_n, the banks need at least one unit"
}

set schematic [slurp [file join $here tdc_stage.sch]]
set symbol [slurp [file join $here tdc_stage.sym]]

# the drawn width, which every bus of the source must share
if {![regexp {\mTC\[([0-9]+):0\]} $symbol -> top]} {
    fail "xschem/tdc_stage.sym has no TC bus"
}
set drawn "\\\[$top:0\\\]"
set width "\[[expr {$trim_n - 1}]:0\]"
foreach {file text} [list tdc_stage.sch $schematic tdc_stage.sym $symbol] {
    if {[regexp {\mM?T[CD]\[([0-9]+):0\]} [regsub -all "\\m(M?T\[CD\])$drawn" $text {}] other]} {
        fail "xschem/$file draws $other beside the bank width \[$top:0\]"
    }
}
foreach name {TC TD MTC MTD} {
    if {![regexp "\\m$name$drawn" $schematic]} {
        fail "xschem/tdc_stage.sch has no $name\[$top:0\]"
    }
}
set schematic [regsub -all "\\m(M?T\[CD\])$drawn" $schematic "\\1$width"]
set symbol [regsub -all "\\m(T\[CD\])$drawn" $symbol "\\1$width"]

# The kit draws mismatch in netlist order, so the banks go after both
# elements, and a seed draws the same elements whatever the bank count.
set kept {}
set banks {}
set record ""
foreach line [split [string trimright $schematic \n] \n] {
    append record $line
    if {![info complete $record]} {
        append record \n
        continue
    }
    if {[regexp {^C .*\mname=MT[CD]\[} $record]} {
        lappend banks $record
    } else {
        lappend kept $record
    }
    set record ""
}
if {$record ne "" || [llength $banks] != 2} {
    fail "xschem/tdc_stage.sch does not split into records with two bank instances"
}
set schematic "[join [concat $kept $banks] \n]\n"

set origin "Written by xschem/stage_banks.tcl from xschem/tdc_stage.sch for [quoted $sizing],\
    trim_n = $trim_n, skew_units = $skew_units. Edit the source, not this copy."
append schematic "T {$origin} 20 300 0 0 0.3 0.3 {}\n"
append symbol "T {$origin} -80 110 0 0 0.1 0.1 {}\n"
if {$skew_units > 0} {
    append schematic [skew_instance MSC CM "clock skew units" -350]
} elseif {$skew_units < 0} {
    append schematic [skew_instance MSD DM "data skew units" -50]
}

file mkdir $folder
spill [file join $folder tdc_stage.sch] $schematic
spill [file join $folder tdc_stage.sym] $symbol
