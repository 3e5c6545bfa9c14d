namespace eval cusvern::spec {
    # key, kind, meaning
    variable keys {
        kit           kit     "process kit under PDK_ROOT"
        lsb_ps        number  "target code width"
        stages        integer "stages in each line"
        vdd_min       number  "lowest supply in V"
        vdd_nom       number  "nominal supply in V"
        vdd_max       number  "highest supply in V"
        temp_min      number  "lowest temperature in C"
        temp_nom      number  "nominal temperature in C"
        temp_max      number  "highest temperature in C"
        step_min_ps   number  "least delay of one unit"
        step_max_ps   number  "greatest delay of one unit"
        energy_max_pj number  "energy of one conversion"
        samples       integer "mismatch samples at every corner"
        seed          integer "first seed"
    }

    # keys that may be left out, with their meaning
    variable optional {
        corners          "corners to keep, by name, in the order derived"
        energy_margin_pj "energy held back at schematic level for the wiring that extraction adds"
        elements         "element sizes that the sizing searches, by name"
    }

    # The sizes that an element size may set over the starting sizing: the
    # converted-edge devices of both elements (the first inverter's nmos and
    # the second inverter's pmos), the restoring devices (the first
    # inverter's pmos and the second inverter's nmos), the speed-up and the
    # unit's length, in um.
    variable element_keys {
        clock_wn1 clock_wp2 data_wn1 data_wp2
        clock_wp1 clock_wn2 data_wp1 data_wn2
        data_speedup_w unit_l
    }

    # The tool's list when a spec gives none, from the starting sizes of
    # runs/unit.md (k2_l020). On the small spec's sizing of 15 units their
    # restoring devices leave the clock line 296 ps of low time at the input
    # of the last stage but one at ss_cold with every stage at +15, and
    # restoring devices of 0.80 and 0.30 um leave 2190 ps (runs/search.md),
    # so the list tries both and a size between them, a clock element
    # slowed by a narrower output pmos (DR-29) and a narrower speed-up.
    variable default_elements {
        start      {}
        restore65  {clock_wp1 0.65 data_wp1 0.65 clock_wn2 0.25 data_wn2 0.25}
        restore80  {clock_wp1 0.80 data_wp1 0.80 clock_wn2 0.30 data_wn2 0.30}
        slow_clock {clock_wp1 0.80 data_wp1 0.80 clock_wn2 0.30 data_wn2 0.30 clock_wp2 1.20}
        speedup15  {clock_wp1 0.80 data_wp1 0.80 clock_wn2 0.30 data_wn2 0.30 data_speedup_w 0.15}
    }

    # the only kit whose model sections the benches know
    variable supported_kit ihp-sg13g2
}

proc cusvern::spec::fail {path key message} {
    return -code error -errorcode {CUSVERN SPEC} "$path: $key: $message"
}

# Reads and checks a spec file, a Tcl dict of the keys above. Every problem
# is an error that names the key, raised before anything is written.
proc cusvern::spec::read {path} {
    variable keys
    variable optional

    if {![file isfile $path]} {
        return -code error -errorcode {CUSVERN SPEC} "no spec file at $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file

    # comments are whole lines starting with #
    set lines {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]

    if {![info complete $text] || [catch {llength $text} count]} {
        return -code error -errorcode {CUSVERN SPEC} "$path: unbalanced braces or quotes, the file is no Tcl dict"
    }
    if {$count % 2 != 0} {
        fail $path [lindex $text end] "has no value"
    }

    set names {}
    foreach {key kind meaning} $keys {
        lappend names $key
    }
    set spec [dict create]
    set allowed [concat $names [dict keys $optional]]
    foreach {key value} $text {
        if {$key ni $allowed} {
            fail $path $key "unknown key, expected one of [join $allowed {, }]"
        }
        if {[dict exists $spec $key]} {
            fail $path $key "given twice"
        }
        dict set spec $key $value
    }
    foreach key $names {
        if {![dict exists $spec $key]} {
            fail $path $key "missing"
        }
    }

    foreach {key kind meaning} $keys {
        set value [dict get $spec $key]
        switch $kind {
            number {
                if {![string is double -strict $value] || ![finite $value]} {
                    fail $path $key "'$value' is no number ($meaning)"
                }
            }
            integer {
                if {![string is entier -strict $value]} {
                    fail $path $key "'$value' is no whole number ($meaning)"
                }
            }
        }
    }

    check_kit $path [dict get $spec kit]
    check_values $path $spec
    if {[dict exists $spec corners]} {
        check_corners $path $spec
    }
    if {[dict exists $spec energy_margin_pj]} {
        check_margin $path $spec
    }
    if {[dict exists $spec elements]} {
        check_elements $path [dict get $spec elements]
    }
    return $spec
}

proc cusvern::spec::check_margin {path spec} {
    set margin [dict get $spec energy_margin_pj]
    set limit [dict get $spec energy_max_pj]
    if {![string is double -strict $margin] || ![finite $margin]} {
        fail $path energy_margin_pj "'$margin' is no number"
    }
    if {$margin < 0} {
        fail $path energy_margin_pj "$margin lies below 0"
    }
    if {$margin >= $limit} {
        fail $path energy_margin_pj "$margin leaves nothing of energy_max_pj ($limit)"
    }
}

proc cusvern::spec::check_elements {path elements} {
    variable element_keys
    if {[catch {dict size $elements} count] || $count == 0} {
        fail $path elements "'$elements' is no list of names and sizes"
    }
    if {[llength $elements] != 2 * $count} {
        fail $path elements "a name is given twice"
    }
    dict for {name sizes} $elements {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail $path elements "'$name' is no name of letters, digits and underscores"
        }
        if {[catch {dict size $sizes} size] || [llength $sizes] != 2 * $size} {
            fail $path elements "$name: '$sizes' is no list of keys and sizes"
        }
        dict for {key value} $sizes {
            if {$key ni $element_keys} {
                fail $path elements "$name: $key is no element size, expected one of [join $element_keys {, }]"
            }
            if {![string is double -strict $value] || ![finite $value]} {
                fail $path elements "$name: $key '$value' is no number"
            }
            set least [expr {$key eq "unit_l" ? $cusvern::sizing::kit_length_min : $cusvern::sizing::kit_width_min}]
            if {$value < $least - 1e-9} {
                fail $path elements "$name: $key $value um lies below the kit's $least um"
            }
            if {![cusvern::sizing::on_grid $value]} {
                fail $path elements "$name: $key $value um lies off the 5 nm grid"
            }
        }
    }
}

# energy_margin_pj, 0 where the spec leaves it out
proc cusvern::spec::energy_margin {spec} {
    if {[dict exists $spec energy_margin_pj]} {
        return [dict get $spec energy_margin_pj]
    }
    return 0
}

# the element sizes to search, the tool's list where the spec gives none
proc cusvern::spec::elements {spec} {
    variable default_elements
    if {[dict exists $spec elements]} {
        return [dict get $spec elements]
    }
    return $default_elements
}

proc cusvern::spec::finite {value} {
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc cusvern::spec::check_kit {path kit} {
    variable supported_kit
    global env

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail $path kit "PDK_ROOT is not set, so $kit cannot be found"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        fail $path kit "$kit is not on this machine (no folder $kit under PDK_ROOT, $env(PDK_ROOT))"
    }
    if {$kit ne $supported_kit} {
        fail $path kit "$kit is on this machine, but the benches know only the model sections of $supported_kit"
    }
}

proc cusvern::spec::check_values {path spec} {
    dict with spec {}

    foreach {low high} {vdd_min vdd_max temp_min temp_max step_min_ps step_max_ps} {
        if {[set $low] > [set $high]} {
            fail $path $low "[set $low] lies above $high ([set $high])"
        }
    }
    foreach {name low high} {vdd_nom vdd_min vdd_max temp_nom temp_min temp_max} {
        if {[set $name] < [set $low] || [set $name] > [set $high]} {
            fail $path $name "[set $name] lies outside $low to $high ([set $low] to [set $high])"
        }
    }
    foreach name {lsb_ps vdd_min step_min_ps energy_max_pj} {
        if {[set $name] <= 0} {
            fail $path $name "[set $name] must be above 0"
        }
    }
    if {$temp_min < -273.15} {
        fail $path temp_min "$temp_min lies below absolute zero"
    }
    if {$stages < 2} {
        fail $path stages "$stages is below 2"
    }
    if {$samples < 1} {
        fail $path samples "$samples is below 1"
    }
    if {$seed < 1} {
        fail $path seed "$seed is below 1, and ngspice takes only positive seeds"
    }
}

# The corners that the ranges give: tt at the nominal point, ss at the lowest
# supply and ff at the highest at both temperature ends, sf and fs at the
# nominal supply at both ends. A corner that equals one before it is dropped.
proc cusvern::spec::corners {spec} {
    set corners [derived_corners $spec]
    if {![dict exists $spec corners]} {
        return $corners
    }
    set chosen [dict get $spec corners]
    set kept {}
    foreach corner $corners {
        if {[dict get $corner name] in $chosen} {
            lappend kept $corner
        }
    }
    return $kept
}

proc cusvern::spec::derived_corners {spec} {
    dict with spec {}
    set corners {}
    set seen {}
    set plan [list tt "" $vdd_nom $temp_nom]
    foreach {process supply} [list ss $vdd_min ff $vdd_max sf $vdd_nom fs $vdd_nom] {
        lappend plan $process cold $supply $temp_min $process hot $supply $temp_max
    }
    foreach {process end supply temperature} $plan {
        set point [list $process [expr {double($supply)}] [expr {double($temperature)}]]
        if {$point in $seen} {
            continue
        }
        lappend seen $point
        set name [expr {$end eq "" ? $process : "${process}_$end"}]
        lappend corners [dict create name $name process $process vdd $supply temp $temperature]
    }
    return $corners
}

proc cusvern::spec::check_corners {path spec} {
    set chosen [dict get $spec corners]
    if {[catch {llength $chosen} count] || $count == 0} {
        fail $path corners "'$chosen' is no list of corner names"
    }
    set derived [lmap corner [derived_corners $spec] {dict get $corner name}]
    set seen {}
    foreach name $chosen {
        if {$name ni $derived} {
            fail $path corners "$name is none of the corners the ranges give ([join $derived {, }])"
        }
        if {$name in $seen} {
            fail $path corners "$name is given twice"
        }
        lappend seen $name
    }
}

proc cusvern::spec::corner_table {corners} {
    set lines [list [format "%-10s %-8s %8s %8s" corner process "vdd (V)" "temp (C)"]]
    foreach corner $corners {
        dict with corner {
            lappend lines [format "%-10s %-8s %8.3f %8.1f" $name $process $vdd $temp]
        }
    }
    return [join $lines \n]
}
