package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cusvern]
package require cusvern
set cases [file join $root tests cases spec]

# exit code and output of the command line, with an output folder that a
# spec error must leave unwritten
proc size {name args} {
    global root cases
    set out [file join [temporaryDirectory] spec_out_$name]
    file delete -force $out
    set code [catch {exec tclsh [file join $root cusvern cusvern.tcl] size [file join $cases $name.spec] \
        --out $out {*}$args 2>@1} output]
    return [list $code [file exists $out] $output]
}

proc refused {name pattern} {
    lassign [size $name] code written output
    if {$code != 1 || $written || ![string match $pattern $output]} {
        return "exit $code, folder written $written: $output"
    }
    return refused
}

test spec-committed "the committed spec reads with every key" -body {
    dict keys [cusvern::spec::read [file join $root spec tdc16.spec]]
} -result {kit lsb_ps stages vdd_min vdd_nom vdd_max temp_min temp_nom temp_max step_min_ps step_max_ps energy_max_pj energy_margin_pj samples seed}

test spec-corners "tdc16 gives nine corners at the ends of its ranges" -body {
    set points {}
    foreach corner [cusvern::spec::corners [cusvern::spec::read [file join $root spec tdc16.spec]]] {
        dict with corner {
            lappend points "$name $process $vdd $temp"
        }
    }
    join $points \n
} -result {tt tt 1.2 27
ss_cold ss 1.08 -40
ss_hot ss 1.08 125
ff_cold ff 1.32 -40
ff_hot ff 1.32 125
sf_cold sf 1.2 -40
sf_hot sf 1.2 125
fs_cold fs 1.2 -40
fs_hot fs 1.2 125}

test spec-corners-one-temperature "a single temperature drops the repeated corners" -body {
    lmap corner [cusvern::spec::corners [cusvern::spec::read [file join $cases one_temperature.spec]]] {
        dict get $corner name
    }
} -result {tt ss_cold ff_cold sf_cold fs_cold}

test spec-corners-chosen "the corners key keeps the corners it names" -body {
    lmap corner [cusvern::spec::corners [cusvern::spec::read [file join $cases corners_two.spec]]] {
        dict get $corner name
    }
} -result {tt ff_hot}

test spec-check "--check prints the corners and writes nothing" -body {
    lassign [size samples_one --check] code written output
    list $code $written [regexp {9 corners, 1 samples at each} $output] [regexp -line {^fs_hot +fs +1.200 +125.0$} $output]
} -result {0 0 1 1}

test spec-check-equal-range "a range whose ends are equal passes" -body {
    list [lindex [size vdd_equal --check] 0] [lindex [size step_equal --check] 0]
} -result {0 0}

foreach {name pattern} {
    missing_key      "*samples: missing*"
    unknown_key      "*lsb_target: unknown key*"
    not_a_number     "*lsb_ps: 'ten' is no number*"
    vdd_reversed     "*vdd_min: 1.3201 lies above vdd_max (1.32)*"
    step_reversed    "*step_min_ps: 3.0001 lies above step_max_ps (3)*"
    temp_reversed    "*temp_min: -40 lies above temp_max (-40.001)*"
    samples_zero     "*samples: 0 is below 1*"
    samples_fraction "*samples: '2.5' is no whole number*"
    seed_zero        "*seed: 0 is below 1*"
    unbalanced       "*unbalanced braces*"
    no_value         "*energy_min_pj: has no value*"
    twice            "*lsb_ps: given twice*"
    nokit            "*kit: nokit is not on this machine*"
    other_kit        "*kit: sky130A is on this machine, but the benches know only*"
    nominal_outside  "*vdd_nom: 1.33 lies outside vdd_min to vdd_max*"
    empty            "*kit: missing*"
    corners_unknown  "*corners: ff_warm is none of the corners*"
    corners_twice    "*corners: tt is given twice*"
    margin_garbled   "*energy_margin_pj: 'lots' is no number*"
    margin_negative  "*energy_margin_pj: -0.01 lies below 0*"
    margin_at_limit  "*energy_margin_pj: 2 leaves nothing of energy_max_pj (2)*"
    margin_above     "*energy_margin_pj: 2.5 leaves nothing of energy_max_pj (2)*"
    elements_unknown "*elements: narrow: latch_in_wn is no element size*"
    elements_off_grid "*elements: narrow: clock_wp2 1.203 um lies off the 5 nm grid*"
    elements_narrow  "*elements: narrow: data_wn2 0.149 um lies below the kit's 0.15 um*"
    elements_garbled "*elements: narrow: 'clock_wp2' is no list of keys and sizes*"
    elements_twice   "*elements: a name is given twice*"
    elements_text    "*elements: narrow: clock_wp2 'wide' is no number*"
    elements_empty   "*elements: '' is no list of names and sizes*"
    elements_short_unit "*elements: short: unit_l 0.125 um lies below the kit's 0.13 um*"
} {
    test spec-refused-$name "spec case $name stops the tool before it writes" -body {
        refused $name $pattern
    } -result refused
}

# energy_margin_pj and the element sizes

test spec-margin-missing "a spec without energy_margin_pj holds back nothing" -body {
    cusvern::spec::energy_margin [cusvern::spec::read [file join $cases samples_one.spec]]
} -result 0

test spec-margin-committed "tdc16 holds back 0.3 pJ for the wiring of extraction" -body {
    cusvern::spec::energy_margin [cusvern::spec::read [file join $root spec tdc16.spec]]
} -result 0.3

test spec-margin-inside "a margin just below energy_max_pj passes" -body {
    cusvern::spec::energy_margin [cusvern::spec::read [file join $cases margin_inside.spec]]
} -result 1.99

test spec-margin-zero "a margin of 0 passes and holds nothing back" -body {
    cusvern::spec::energy_margin [cusvern::spec::read [file join $cases margin_zero.spec]]
} -result 0

test spec-elements-inside "sizes at the kit's least width and length, on the grid, pass" -body {
    cusvern::spec::elements [cusvern::spec::read [file join $cases elements_inside.spec]]
} -result {least {data_wn2 0.15 unit_l 0.13 clock_wp2 1.205}}

test spec-elements-default "a spec without elements searches the tool's list" -body {
    dict keys [cusvern::spec::elements [cusvern::spec::read [file join $cases samples_one.spec]]]
} -result {start restore65 restore80 slow_clock speedup15}

test spec-elements-given "the elements of a spec replace the tool's list" -body {
    cusvern::spec::elements [cusvern::spec::read [file join $cases elements_two.spec]]
} -result {narrow {clock_wp2 1.20} wide {clock_wp1 0.80 unit_l 0.26}}

test spec-elements-check "--check prints the element sizes and the schematic energy budget" -body {
    lassign [size elements_two --check] code written output
    list $code $written [regexp -line {^  wide +clock_wp1 0.80 unit_l 0.26$} $output] \
        [regexp {energy_margin_pj, 2.000 pJ} $output]
} -result {0 0 1 1}

test spec-elements-default-legal "the tool's list passes its own checks" -body {
    cusvern::spec::check_elements default $cusvern::spec::default_elements
} -result {}

test spec-no-file "a missing spec file stops the tool" -body {
    refused no_such_spec "*no spec file at*"
} -result refused

test spec-no-pdk-root "without PDK_ROOT the kit cannot be found" -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set code [catch {cusvern::spec::read [file join $root spec tdc16.spec]} message]
    set env(PDK_ROOT) $saved
    list $code $message
} -match glob -result {1 {*kit: PDK_ROOT is not set*}}

test spec-usage "an unknown option is refused" -body {
    refused samples_one "*unexpected argument '--fast'*"
} -setup {
    rename size size_plain
    proc size {name} {size_plain $name --fast}
} -cleanup {
    rename size {}
    rename size_plain size
} -result refused

cleanupTests
