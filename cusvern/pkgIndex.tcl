package ifneeded cusvern 0.1 [list apply {{dir} {
    foreach file {sizing spec runner fit bench characterise select flow plot command} {
        source [file join $dir $file.tcl]
    }
    package provide cusvern 0.1
}} $dir]
