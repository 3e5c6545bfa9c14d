namespace eval cusvern::sizing {
    # the unit must stay wide against the kit's 4 nm width sigma, and its
    # half-width copy must still be a legal device of at least 0.15 um
    variable unit_width_min 0.30
    variable kit_width_min 0.15
    variable kit_length_min 0.13
    variable grid 0.005
}

# Reads a sizing file of set commands in a safe interpreter and returns the
# named values as a dict. A missing name or a value that is no number is an error.
proc cusvern::sizing::read {path names} {
    if {![file exists $path]} {
        error "no sizing file at $path"
    }
    set file [open $path]
    set script [::read $file]
    close $file

    set interp [interp create -safe]
    if {[catch {$interp eval $script} message]} {
        interp delete $interp
        error "cannot read $path: $message"
    }
    set sizes [dict create]
    foreach name $names {
        if {![$interp eval [list info exists $name]]} {
            interp delete $interp
            error "$path does not set $name"
        }
        set value [$interp eval [list set $name]]
        if {![string is double -strict $value]} {
            interp delete $interp
            error "$path sets $name to '$value', which is no number"
        }
        dict set sizes $name $value
    }
    interp delete $interp
    return $sizes
}

proc cusvern::sizing::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Problems with the trim unit of a sizing, as a list of sentences.
proc cusvern::sizing::unit_problems {sizes} {
    variable unit_width_min
    variable kit_width_min
    set width [dict get $sizes unit_w]
    set half [expr {$width / 2.0}]
    set problems {}
    if {$width < $unit_width_min - 1e-9} {
        lappend problems "unit_w is $width um, below $unit_width_min um"
    }
    if {$half < $kit_width_min - 1e-9} {
        lappend problems "half of unit_w is $half um, below the kit's $kit_width_min um"
    }
    if {![on_grid $half]} {
        lappend problems "half of unit_w is $half um, off the 5 nm grid"
    }
    return $problems
}

# Every value that a sizing file sets, in the order of the file.
proc cusvern::sizing::read_all {path} {
    if {![file exists $path]} {
        error "no sizing file at $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\s*set\s+([A-Za-z_][A-Za-z0-9_]*)\s} $line -> name] && $name ni $names} {
            lappend names $name
        }
    }
    return [read $path $names]
}

# Writes a sizing file: the header lines as comments, then the bank, then
# every other value in the order given.
proc cusvern::sizing::write {path header sizes} {
    set bank {trim_n skew_units unit_w unit_l}
    foreach name $bank {
        if {![dict exists $sizes $name]} {
            error "a sizing to write has no $name"
        }
    }
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines ""
    foreach name $bank {
        lappend lines "set $name [dict get $sizes $name]"
    }
    lappend lines ""
    dict for {name value} $sizes {
        if {$name ni $bank} {
            lappend lines "set $name $value"
        }
    }
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}
