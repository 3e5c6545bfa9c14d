# kit setup, then the project's own symbols and sizes
set cusvern_xschem_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$cusvern_xschem_dir

# the instances read their w and l from these globals through tcleval
if {[info exists env(CUSVERN_SIZING)] && $env(CUSVERN_SIZING) ne ""} {
    source $env(CUSVERN_SIZING)
} else {
    source [file join $cusvern_xschem_dir .. sizing tdc16.tcl]
}
