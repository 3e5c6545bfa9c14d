package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] cusvern sizing.tcl]

namespace eval netcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]

    # name model D G S B w l, sizes by their name in sizing/tdc16.tcl
    variable devices {
        tdc_stage {
            XMCP1 sg13_lv_pmos CM CI VDD VDD clock_wp1 element_l
            XMCN1 sg13_lv_nmos CM CI VSS VSS clock_wn1 element_l
            XMCP2 sg13_lv_pmos CO CM VDD VDD clock_wp2 element_l
            XMCN2 sg13_lv_nmos CO CM VSS VSS clock_wn2 element_l
            XMDP1 sg13_lv_pmos DM DI VDD VDD data_wp1 element_l
            XMDN1 sg13_lv_nmos DM DI VSS VSS data_wn1 element_l
            XMDP2 sg13_lv_pmos DO DM VDD VDD data_wp2 element_l
            XMDN2 sg13_lv_nmos DO DM VSS VSS data_wn2 element_l
            XMDS  sg13_lv_nmos VDD DI DO VSS data_speedup_w element_l
        }
        tdc_latch {
            XMA1  sg13_lv_pmos G1 C  VDD VDD latch_in_wp    latch_l
            XMA2  sg13_lv_pmos G1 G2 VDD VDD latch_cross_wp latch_l
            XMA3  sg13_lv_nmos G1 C  A   VSS latch_in_wn    latch_l
            XMA4  sg13_lv_nmos A  G2 F   VSS latch_cross_wn latch_l
            XMB1  sg13_lv_pmos G2 D  VDD VDD latch_in_wp    latch_l
            XMB2  sg13_lv_pmos G2 G1 VDD VDD latch_cross_wp latch_l
            XMB3  sg13_lv_nmos G2 D  B   VSS latch_in_wn    latch_l
            XMB4  sg13_lv_nmos B  G1 F   VSS latch_cross_wn latch_l
            XMF   sg13_lv_nmos F  KB VSS VSS latch_foot_w   latch_l
            XMFC  sg13_lv_nmos F  C  FX  VSS latch_foot_inputs_w latch_l
            XMFD  sg13_lv_nmos FX D  VSS VSS latch_foot_inputs_w latch_l
            XMFR  sg13_lv_nmos FX KB VSS VSS latch_logic_wn latch_l
            XMH1P sg13_lv_pmos H1 G1 VDD VDD latch_logic_wp latch_grant_lp
            XMH1N sg13_lv_nmos H1 G1 VSS VSS latch_logic_wn latch_l
            XMH2P sg13_lv_pmos H2 G2 VDD VDD latch_logic_wp latch_grant_lp
            XMH2N sg13_lv_nmos H2 G2 VSS VSS latch_logic_wn latch_l
            XMKP  sg13_lv_pmos KB K  VDD VDD latch_logic_wp latch_l
            XMKN  sg13_lv_nmos KB K  VSS VSS latch_logic_wn latch_l
            XMSP1 sg13_lv_pmos SN H1 VDD VDD latch_logic_wp latch_l
            XMSP2 sg13_lv_pmos SN K  VDD VDD latch_logic_wp latch_l
            XMSN1 sg13_lv_nmos SN H1 XS  VSS latch_logic_wn latch_l
            XMSN2 sg13_lv_nmos XS K  VSS VSS latch_logic_wn latch_l
            XMRP1 sg13_lv_pmos RN H2 VDD VDD latch_logic_wp latch_l
            XMRP2 sg13_lv_pmos RN K  VDD VDD latch_logic_wp latch_l
            XMRN1 sg13_lv_nmos RN H2 XR  VSS latch_logic_wn latch_l
            XMRN2 sg13_lv_nmos XR K  VSS VSS latch_logic_wn latch_l
            XMLP1 sg13_lv_pmos QI SN VDD VDD latch_logic_wp latch_l
            XMLP2 sg13_lv_pmos QI QN VDD VDD latch_logic_wp latch_l
            XMLN1 sg13_lv_nmos QI SN XL  VSS latch_logic_wn latch_l
            XMLN2 sg13_lv_nmos XL QN VSS VSS latch_logic_wn latch_l
            XMNP1 sg13_lv_pmos QN RN VDD VDD latch_logic_wp latch_l
            XMNP2 sg13_lv_pmos QN QI VDD VDD latch_logic_wp latch_l
            XMNN1 sg13_lv_nmos QN RN XN  VSS latch_logic_wn latch_l
            XMNN2 sg13_lv_nmos XN QI VSS VSS latch_logic_wn latch_l
            XMOP  sg13_lv_pmos Q  QN VDD VDD latch_logic_wp latch_l
            XMON  sg13_lv_nmos Q  QN VSS VSS latch_logic_wn latch_l
        }
    }

    # trim banks: instance, bus and gate net, one nmos unit per bus bit
    variable banks {
        tdc_stage {clock XMTC TC CM data XMTD TD DM}
        tdc_latch {}
    }

    # skew units: instance and gate net, by the sign of skew_units
    variable skews {
        tdc_stage {clock XMSC CM data XMSD DM}
        tdc_latch {}
    }

    proc sizing {{path ""}} {
        variable root
        variable devices
        if {$path eq ""} {
            set path [file join $root sizing tdc16.tcl]
        }
        set names {trim_n skew_units unit_w unit_l}
        dict for {cell table} $devices {
            foreach {name model d g s b w l} $table {
                lappend names $w $l
            }
        }
        set sizes [cusvern::sizing::read $path [lsort -unique $names]]
        foreach name {trim_n skew_units} {
            if {![string is integer -strict [dict get $sizes $name]]} {
                error "$path sets $name to '[dict get $sizes $name]', which is no whole number"
            }
        }
        return $sizes
    }

    # skew units that the sizing draws on each line
    proc skew_count {bank sizes} {
        set units [dict get $sizes skew_units]
        return [expr {$bank eq "clock" ? max($units, 0) : max(-$units, 0)}]
    }

    proc micron {text} {
        if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([un]?)$} $text -> value unit]} {
            return -code error "not a length: $text"
        }
        return [expr {$value * [dict get {u 1.0 n 1e-3 {} 1e6} $unit]}]
    }

    proc words {line} {
        return [regexp -all -inline {\S+} $line]
    }

    # a netlist as a dict: name, ports, and devices by instance name
    proc read_netlist {path} {
        if {![file exists $path]} {
            error "no netlist at $path, run make netlist first"
        }
        set file [open $path]
        set text [read $file]
        close $file

        set lines {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $lines]} {
                    error "cannot parse line $number of $path: continuation of nothing"
                }
                set last [lindex $lines end]
                lset lines end 1 "[lindex $last 1] [string range $line 1 end]"
                continue
            }
            lappend lines [list $number $line]
        }

        set netlist [dict create devices [dict create]]
        set state before
        foreach entry $lines {
            lassign $entry number line
            set fields [words $line]
            set keyword [string tolower [lindex $fields 0]]
            switch -- $state {
                before {
                    if {$keyword ne ".subckt" || [llength $fields] < 2} {
                        error "cannot parse line $number of $path: expected .subckt, found '$line'"
                    }
                    dict set netlist name [lindex $fields 1]
                    dict set netlist ports [lrange $fields 2 end]
                    set state inside
                }
                inside {
                    if {$keyword eq ".ends"} {
                        set state after
                        continue
                    }
                    if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)((?:\s+\S+)*)$} \
                            $line -> name d g s b model rest]} {
                        error "cannot parse line $number of $path: '$line'"
                    }
                    set params [dict create]
                    foreach pair [words $rest] {
                        if {![regexp {^(w|l|ng|m)=(\S+)$} $pair -> key value]} {
                            error "cannot parse line $number of $path: bad parameter '$pair'"
                        }
                        if {$key in {w l}} {
                            if {[catch {micron $value} value]} {
                                error "cannot parse line $number of $path: $value"
                            }
                        } elseif {![string is integer -strict $value]} {
                            error "cannot parse line $number of $path: bad parameter '$pair'"
                        }
                        dict set params $key $value
                    }
                    foreach key {w l ng m} {
                        if {![dict exists $params $key]} {
                            error "cannot parse line $number of $path: no $key in '$line'"
                        }
                    }
                    if {[dict exists $netlist devices $name]} {
                        error "cannot parse line $number of $path: $name appears twice"
                    }
                    dict set netlist devices $name [dict create model $model pins [list $d $g $s $b] \
                        w [dict get $params w] l [dict get $params l] \
                        ng [dict get $params ng] m [dict get $params m]]
                }
                after {
                    error "cannot parse line $number of $path: '$line' after .ends"
                }
            }
        }
        if {$state ne "after"} {
            error "cannot parse $path: no complete .subckt ... .ends"
        }
        return $netlist
    }

    proc bus {name count} {
        set bits {}
        for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
            lappend bits "$name\[$i\]"
        }
        return $bits
    }

    proc expected_ports {cell count} {
        switch -- $cell {
            tdc_stage {return [list CI CO DI DO {*}[bus TC $count] {*}[bus TD $count] VDD VSS]}
            tdc_latch {return {C D K Q VDD VSS}}
        }
    }

    # every device the cell must hold, banks included, as the netlist dict has them
    proc expected_devices {cell sizes} {
        variable devices
        variable banks
        set expected [dict create]
        foreach {name model d g s b w l} [dict get $devices $cell] {
            dict set expected $name [dict create model $model pins [list $d $g $s $b] \
                w [dict get $sizes $w] l [dict get $sizes $l] ng 1 m 1]
        }
        foreach {bank prefix net gate} [dict get $banks $cell] {
            for {set i 0} {$i < [dict get $sizes trim_n]} {incr i} {
                set node "$net\[$i\]"
                dict set expected "$prefix\[$i\]" [dict create model sg13_lv_nmos \
                    pins [list $node $gate $node VSS] \
                    w [dict get $sizes unit_w] l [dict get $sizes unit_l] ng 1 m 1]
            }
        }
        variable skews
        foreach {bank prefix gate} [dict get $skews $cell] {
            for {set i 0} {$i < [skew_count $bank $sizes]} {incr i} {
                dict set expected "$prefix\[$i\]" [dict create model sg13_lv_nmos \
                    pins [list VSS $gate VSS VSS] \
                    w [dict get $sizes unit_w] l [dict get $sizes unit_l] ng 1 m 1]
            }
        }
        return $expected
    }

    proc netlist_path {cell {folder ""}} {
        variable root
        if {$folder eq ""} {
            set folder [file join $root build netlist]
        }
        return [file join $folder $cell.spice]
    }

    proc port_problems {cell path {sizes ""}} {
        if {$sizes eq ""} { set sizes [sizing] }
        set netlist [read_netlist $path]
        set problems {}
        if {[dict get $netlist name] ne $cell} {
            lappend problems "subcircuit is [dict get $netlist name], not $cell"
        }
        set expected [expected_ports $cell [dict get $sizes trim_n]]
        if {[dict get $netlist ports] ne $expected} {
            lappend problems "ports are '[join [dict get $netlist ports]]', expected '[join $expected]'"
        }
        return $problems
    }

    proc units_of {netlist prefix} {
        set pattern "^$prefix\\\[\[0-9\]+\\\]\$"
        return [llength [lsearch -all -regexp [dict keys [dict get $netlist devices]] $pattern]]
    }

    proc bank_problems {cell path {sizes ""}} {
        variable banks
        if {$sizes eq ""} { set sizes [sizing] }
        set netlist [read_netlist $path]
        set count [dict get $sizes trim_n]
        set problems {}
        foreach {bank prefix net gate} [dict get $banks $cell] {
            set units [units_of $netlist $prefix]
            if {$units != $count} {
                lappend problems "$bank trim bank has $units units, trim_n is $count"
            }
        }
        return $problems
    }

    proc skew_problems {cell path {sizes ""}} {
        variable skews
        if {$sizes eq ""} { set sizes [sizing] }
        set netlist [read_netlist $path]
        set problems {}
        foreach {bank prefix gate} [dict get $skews $cell] {
            set units [units_of $netlist $prefix]
            set count [skew_count $bank $sizes]
            if {$units != $count} {
                lappend problems "$bank line has $units skew units, skew_units is [dict get $sizes skew_units]"
            }
        }
        return $problems
    }

    proc device_problems {cell path {sizes ""}} {
        if {$sizes eq ""} { set sizes [sizing] }
        set netlist [read_netlist $path]
        set actual [dict get $netlist devices]
        set expected [expected_devices $cell $sizes]
        set problems {}
        dict for {name want} $expected {
            if {![dict exists $actual $name]} {
                lappend problems "$name is missing"
                continue
            }
            set have [dict get $actual $name]
            foreach key {model pins ng m} {
                if {[dict get $have $key] ne [dict get $want $key]} {
                    lappend problems "$name $key is '[dict get $have $key]', expected '[dict get $want $key]'"
                }
            }
            foreach key {w l} {
                if {abs([dict get $have $key] - [dict get $want $key]) > 1e-6} {
                    lappend problems "$name $key is [dict get $have $key]u, sizing says [dict get $want $key]u"
                }
            }
        }
        foreach name [dict keys $actual] {
            if {![dict exists $expected $name]} {
                lappend problems "$name is not in the design"
            }
        }
        return $problems
    }
}

# netlists from make netlist
foreach cell {tdc_stage tdc_latch} {
    test netlist-$cell-ports "$cell ports in symbol order" -body {
        netcheck::port_problems $cell [netcheck::netlist_path $cell]
    } -result {}

    test netlist-$cell-devices "$cell devices, nets and sizes" -body {
        netcheck::device_problems $cell [netcheck::netlist_path $cell]
    } -result {}
}

test netlist-tdc_latch-count "tdc_latch holds the 36 devices of the arbiter, its foot, the foot of both inputs and the reset of its series node, the grant and clock inverters, the capture nands and the output inverter" -body {
    set netlist [netcheck::read_netlist [netcheck::netlist_path tdc_latch]]
    list [dict size [dict get $netlist devices]] [expr {[llength [dict get $netcheck::devices tdc_latch]] / 8}]
} -result {36 36}

test netlist-tdc_latch-port-order "tdc_latch takes C D K Q VDD VSS in that order" -body {
    dict get [netcheck::read_netlist [netcheck::netlist_path tdc_latch]] ports
} -result {C D K Q VDD VSS}

# a copy of the latch netlist with its port line changed
proc latch_ports {ports} {
    set file [open [netcheck::netlist_path tdc_latch]]
    set text [read $file]
    close $file
    set path [file join [temporaryDirectory] latch_ports.spice]
    set file [open $path w]
    puts -nonewline $file [regsub -line {^\.subckt tdc_latch .*$} $text ".subckt tdc_latch $ports"]
    close $file
    return $path
}

test netlist-tdc_latch-port-swapped "a latch with K and Q swapped fails" -body {
    netcheck::port_problems tdc_latch [latch_ports "C D Q K VDD VSS"]
} -cleanup {
    file delete [file join [temporaryDirectory] latch_ports.spice]
} -result {{ports are 'C D Q K VDD VSS', expected 'C D K Q VDD VSS'}}

test netlist-tdc_latch-port-old "a latch without K, the sense amplifier's ports, fails" -body {
    netcheck::port_problems tdc_latch [latch_ports "C D Q VDD VSS"]
} -cleanup {
    file delete [file join [temporaryDirectory] latch_ports.spice]
} -result {{ports are 'C D Q VDD VSS', expected 'C D K Q VDD VSS'}}

test netlist-tdc_stage-banks "every trim bank of tdc_stage holds trim_n units" -body {
    netcheck::bank_problems tdc_stage [netcheck::netlist_path tdc_stage]
} -result {}

test netlist-tdc_stage-skew "tdc_stage holds the skew units of skew_units" -body {
    netcheck::skew_problems tdc_stage [netcheck::netlist_path tdc_stage]
} -result {}

# make netlist on the sizings in cases/banks, called as the sizing tool calls
# it, from another folder and with an empty HOME
namespace eval netcheck {
    variable built [dict create]

    proc build {name} {
        variable root
        variable cases
        variable built
        if {[dict exists $built $name]} {
            return [dict get $built $name]
        }
        set folder [file join [tcltest::temporaryDirectory] netlist_$name]
        file delete -force $folder
        set here [pwd]
        set home [array get ::env HOME]
        cd [tcltest::temporaryDirectory]
        set ::env(HOME) ""
        try {
            set status [catch {exec make -C $root --no-print-directory netlist \
                SIZING=[file join $cases banks $name.tcl] NETLIST_DIR=$folder 2>@1} output]
        } finally {
            cd $here
            unset ::env(HOME)
            array set ::env $home
        }
        set result [list $status $output $folder]
        dict set built $name $result
        return $result
    }

    proc case_sizes {name} {
        variable cases
        return [sizing [file join $cases banks $name.tcl]]
    }

    # every check of the stage and the latch on one case
    proc case_problems {name} {
        lassign [build $name] status output folder
        if {$status} {
            return [list "make failed: $output"]
        }
        set sizes [case_sizes $name]
        set stage [netlist_path tdc_stage $folder]
        set problems [concat [port_problems tdc_stage $stage $sizes] [bank_problems tdc_stage $stage $sizes] \
            [skew_problems tdc_stage $stage $sizes] [device_problems tdc_stage $stage $sizes]]
        set latch [netlist_path tdc_latch $folder]
        return [concat $problems [port_problems tdc_latch $latch $sizes] [device_problems tdc_latch $latch $sizes]]
    }

    # count, gate, other pins and size of the units under a prefix
    proc skew_summary {name prefix} {
        set netlist [read_netlist [netlist_path tdc_stage [lindex [build $name] 2]]]
        set units {}
        dict for {device entry} [dict get $netlist devices] {
            if {[string match "$prefix\\\[*" $device]} {
                lappend units [list [dict get $entry model] [dict get $entry pins] [dict get $entry w] [dict get $entry l]]
            }
        }
        return [list [llength $units] [lsort -unique $units]]
    }

    # a copy of a case netlist with some lines changed
    proc altered {name changes} {
        set source [netlist_path tdc_stage [lindex [build $name] 2]]
        set file [open $source]
        set text [string map $changes [read $file]]
        close $file
        set path [file join [tcltest::temporaryDirectory] altered_$name.spice]
        set file [open $path w]
        puts -nonewline $file $text
        close $file
        return $path
    }
}

foreach {name trim skew} {clock 3 2 data 2 -3 none 1 0} {
    test netlist-case-$name "trim_n $trim and skew_units $skew give their banks and skew units" -body {
        netcheck::case_problems $name
    } -result {}
}

test netlist-case-clock-units "skew_units 2 draws two units on CM, none on DM" -body {
    list [netcheck::skew_summary clock XMSC] [netcheck::skew_summary clock XMSD]
} -result {{2 {{sg13_lv_nmos {VSS CM VSS VSS} 0.3 0.26}}} {0 {}}}

test netlist-case-data-units "skew_units -3 draws three units on DM, none on CM" -body {
    list [netcheck::skew_summary data XMSC] [netcheck::skew_summary data XMSD]
} -result {{0 {}} {3 {{sg13_lv_nmos {VSS DM VSS VSS} 0.3 0.26}}}}

test netlist-case-none-units "skew_units 0 draws no skew unit" -body {
    list [netcheck::skew_summary none XMSC] [netcheck::skew_summary none XMSD]
} -result {{0 {}} {0 {}}}

test netlist-case-none-ports "a bank of one unit keeps its bus names" -body {
    dict get [netcheck::read_netlist [netcheck::netlist_path tdc_stage [lindex [netcheck::build none] 2]]] ports
} -result {CI CO DI DO {TC[0]} {TD[0]} VDD VSS}

# a netlist held to a sizing that it was not built from must fail
test netlist-width-other "a 3-unit bank fails against trim_n 16" -body {
    set path [netcheck::netlist_path tdc_stage [lindex [netcheck::build clock] 2]]
    concat [netcheck::port_problems tdc_stage $path] [netcheck::bank_problems tdc_stage $path]
} -match glob -result "{ports are 'CI CO DI DO TC\\\[2\\\] *', expected *} {clock trim bank has 3 units, trim_n is 16} {data trim bank has 3 units, trim_n is 16}"

test netlist-skew-fewer "two clock skew units fail against skew_units 1" -body {
    set path [netcheck::netlist_path tdc_stage [lindex [netcheck::build clock] 2]]
    set sizes [dict replace [netcheck::case_sizes clock] skew_units 1]
    concat [netcheck::skew_problems tdc_stage $path $sizes] [netcheck::device_problems tdc_stage $path $sizes]
} -result {{clock line has 2 skew units, skew_units is 1} {XMSC[1] is not in the design}}

test netlist-skew-side "clock skew units fail against a negative skew_units" -body {
    set path [netcheck::netlist_path tdc_stage [lindex [netcheck::build clock] 2]]
    set sizes [dict replace [netcheck::case_sizes clock] skew_units -2]
    netcheck::skew_problems tdc_stage $path $sizes
} -result {{clock line has 2 skew units, skew_units is -2} {data line has 0 skew units, skew_units is -2}}

test netlist-skew-pins "a skew unit on an enable line or at another width fails" -body {
    set path [netcheck::altered clock {
        "XMSC[1] VSS CM VSS VSS sg13_lv_nmos w=0.30u" "XMSC[1] VSS CM VSS VSS sg13_lv_nmos w=0.15u"
        "XMSC[0] VSS CM VSS VSS" "XMSC[0] VSS CM TC[0] VSS"
    }]
    netcheck::device_problems tdc_stage $path [netcheck::case_sizes clock]
} -result {{XMSC[0] pins is 'VSS CM {TC[0]} VSS', expected 'VSS CM VSS VSS'} {XMSC[1] w is 0.15u, sizing says 0.30u}}

# sizings that the netlist rule must refuse, with no stage netlist left
foreach {name message} {
    no_skew "*does not set skew_units*"
    skew_fraction "*sets skew_units to '1.5', which is no whole number*"
    no_units "*sets trim_n to 0, the banks need at least one unit*"
    garbled "*cannot read *garbled.tcl*"
    no_such_sizing "*no sizing file at *"
} {
    test netlist-refused-$name "make netlist fails on cases/banks/$name.tcl" -body {
        lassign [netcheck::build $name] status output folder
        list $status [string match $message $output] [file exists [netcheck::netlist_path tdc_stage $folder]]
    } -result {1 1 0}
}

test netlist-reader-no-skew "the checks refuse a sizing without skew_units" -body {
    netcheck::case_sizes no_skew
} -returnCodes error -match glob -result "*does not set skew_units"

dict for {name result} $netcheck::built {
    file delete -force [lindex $result 2]
}
file delete [file join [temporaryDirectory] altered_clock.spice]

# broken netlists must fail
test netlist-missing "a missing netlist is an error" -body {
    netcheck::device_problems tdc_stage [file join $netcheck::cases no_such_netlist.spice]
} -returnCodes error -match glob -result "no netlist at *"

test netlist-garbled "a line that cannot be parsed is an error" -body {
    netcheck::device_problems tdc_stage [file join $netcheck::cases netlist_garbled.spice]
} -returnCodes error -match glob -result "cannot parse line *"

test netlist-unit-missing "a bank one unit short is caught" -body {
    set path [file join $netcheck::cases netlist_unit_missing.spice]
    concat [netcheck::bank_problems tdc_stage $path] [netcheck::device_problems tdc_stage $path]
} -match glob -result "*data trim bank has 15 units, trim_n is *XMTD\\\[7\\\] is missing*"

cleanupTests
