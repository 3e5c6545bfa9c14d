#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require cusvern

if {[catch {cusvern::main $argv} message options]} {
    if {[string match "CUSVERN *" [dict get $options -errorcode]]} {
        puts stderr "cusvern: $message"
    } else {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
