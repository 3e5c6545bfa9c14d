# usage: tclsh benches/latch_resolution.tcl resolve SPEC STAGE_NETLIST LATCH_NETLIST FOLDER [--step PS] [CORNER ...]
#        tclsh benches/latch_resolution.tcl missized SPEC STAGE_NETLIST LATCH_NETLIST FOLDER LENGTH ...

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] cusvern]
package require cusvern

namespace eval resolution {
    variable corners {ss_cold tt ff_hot}
    variable nominal tt

    # inputs either side of the threshold, in ps
    variable offsets {-10 -1 -0.1 0.1 1 10}

    # source timing and time step in ps
    variable start_ps 100
    variable edge_ps 20
    variable width_ps 10000
    variable step_ps 1
    variable crossing_stop_ps 1500

    # Q is read hold_factor capture delays after the capture edge. The free
    # arbiter runs free_factor capture delays past the clock edge, which at
    # ss_cold is more than twice the 0.1 ps time of DR-35 in the Design
    # review of the first plan. The second foot path lets the arbiter go on
    # deciding after the capture edge, and Q follows its grant, so Q is read
    # as late as the free grants: 0.1 ps from the threshold at ss_cold, Q
    # still lay at mid-supply four capture delays after the edge.
    variable hold_factor 16
    variable free_factor 16

    # A search starts bracket_ps either side of the crossing skew and ends
    # in a cell of 2 bracket_ps / 2^bisections. A missized latch moves its
    # threshold by up to 60 ps, and its search alone starts wider.
    variable bracket_ps 20
    variable bisections 14
    variable wide_bracket_ps 80
    variable wide_bisections 16

    # a grant is settled at or below this fraction of the supply, and Q is a
    # level within level of a rail
    variable settled 0.1
    variable level 0.2

    # the missized latch's input device, the length grid in um, and the
    # margin that the shift must hold over reach plus half an LSB
    variable device XMB3
    variable grid_um 0.005
    variable margin 0.2
}

proc resolution::tag {offset} {
    set side [expr {$offset < 0 ? "below" : "above"}]
    return ${side}_[string map {. p} [expr {abs($offset)}]]
}

proc resolution::expected {{full 1}} {
    variable offsets
    set names {transients vdd skew_ps capture_ps threshold_ps}
    if {!$full} {
        return $names
    }
    lappend names balance_ps
    foreach offset $offsets {
        set tag [tag $offset]
        foreach name {capture_ps grant_g1_ps grant_g2_ps g1_capture_v g2_capture_v q_v free_g1_ps free_g2_ps} {
            lappend names ${name}_$tag
        }
    }
    return $names
}

proc resolution::count {} {
    return [list "let counted = \$transients + 1" "set transients = \"\$&counted\""]
}

proc resolution::abort {condition message} {
    return [list "if $condition" "  echo \"Error: latch resolution bench: $message\"" "  quit 1" "end"]
}

proc resolution::indent {depth lines} {
    lmap line $lines {string cat [string repeat "  " $depth] $line}
}

# A measure that must not fail, with its sentinel. A node voltage can read
# just under zero, so the sentinel lies far below.
proc resolution::measure {name command} {
    return [list "let $name = -1000" "meas tran $name $command > /dev/null" {*}[abort "$name < -100" "the measure $name failed"]]
}

# The STOP source with its edge delay ps behind START. The delay reaches
# alter as a vector, because a string keeps six digits, which is 0.01 ps
# at these times.
proc resolution::stop_lines {vdd} {
    variable start_ps
    variable edge_ps
    variable width_ps
    set lines [list "let edges = vector(7)" "let edges\[0\] = 0" "let edges\[1\] = $vdd"]
    lappend lines "let edges\[2\] = ($start_ps + delay)*1e-12" "let edges\[3\] = ${edge_ps}e-12" "let edges\[4\] = ${edge_ps}e-12"
    lappend lines "let edges\[5\] = ${width_ps}e-12" "let edges\[6\] = [expr {4 * $width_ps}]e-12"
    lappend lines "alter @vstop\[pulse\] = edges"
    return $lines
}

# The time in ps after the clock edge at which a grant node first falls to
# the settled level, or -1 where it never does.
proc resolution::grant_lines {node name floor} {
    return [list "let $name = -1" "let least = vecmin(v(xlatch.$node))" "if least < $floor" \
        "  meas tran t_$node when v(xlatch.$node)=$floor fall=1 > /dev/null" "  let $name = (t_$node - t_clock)*1e12" "end"]
}

# One transient at STOP delay ps behind START, ending at the named time.
proc resolution::transient {vdd step end} {
    return [list {*}[stop_lines $vdd] "tran ${step}p \$${end}_at" {*}[count]]
}

# Q read after the capture edge.
proc resolution::captured {vdd step} {
    lappend lines {*}[transient $vdd $step captured]
    lappend lines {*}[measure q_read "find v(q) at=\$read_at"]
    return $lines
}

# The grant nodes read at the end of a free run.
proc resolution::free {vdd step} {
    lappend lines {*}[transient $vdd $step free]
    lappend lines {*}[measure g1_end "find v(xlatch.g1) at=\$free_read_at"]
    lappend lines {*}[measure g2_end "find v(xlatch.g2) at=\$free_read_at"]
    return $lines
}

# Bisection of the delay at which a decision changes, from a bracket whose
# ends must decide 0 and 1. One and zero are the conditions under which a
# run decided 1 (Q high, or the clock side won) and 0.
proc resolution::bisection {run one zero result what bracket_ps bisections} {
    lappend lines "let low = $result - $bracket_ps" "let high = $result + $bracket_ps"
    lappend lines "let delay = low" {*}$run
    lappend lines {*}[abort $one "$what decides 1 at the low end of its bracket"]
    lappend lines "let delay = high" {*}$run
    lappend lines {*}[abort $zero "$what decides 0 at the high end of its bracket"]
    lappend lines "repeat $bisections" "  let delay = (low + high)/2"
    lappend lines {*}[indent 1 $run]
    lappend lines "  if $one" "    let high = delay" "  else" "    let low = delay" "  end" "end"
    lappend lines "let $result = (low + high)/2"
    return $lines
}

proc resolution::echo {name vector} {
    return "echo \"$name = \$&$vector\""
}

# The deck of one corner: the stage bench's circuit, the threshold of its
# latch, and the grants and Q at inputs either side of it. Then, with the
# two clock elements behind the load unpowered so that the capture edge
# never comes, the balance of the free arbiter and its grants at the same
# inputs. Without full, the deck ends after the threshold. The latch may be
# a copy under another cell name.
proc resolution::deck {corner stage latch kit step {full 1} {cell tdc_latch}} {
    variable start_ps
    variable edge_ps
    variable width_ps
    variable crossing_stop_ps
    variable hold_factor
    variable free_factor
    variable offsets
    variable settled
    variable bracket_ps
    variable bisections
    variable wide_bracket_ps
    variable wide_bisections
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set floor [expr {$settled * $vdd}]
    set ports [cusvern::bench::ports $stage tdc_stage]

    set circuit [cusvern::bench::circuit $ports]
    if {$cell ne "tdc_latch"} {
        set count [regsub -line {^(xlatch clock_out data_out clock_capture q vdd_latch 0) tdc_latch$} $circuit "\\1 $cell" circuit]
        if {$count != 1} {
            error "the stage bench's circuit holds no latch xlatch to swap for $cell"
        }
    }
    lappend lines "* cusvern latch resolution bench: $cell in the stage bench at [dict get $corner name], no mismatch, [expr {$full ? "threshold, grants and free arbiter" : "threshold"}], ${step} ps step"
    lappend lines [cusvern::bench::header $corner [list $stage $latch] 0 0 $kit]
    lappend lines "" $circuit "" ".control" "set transients = 0"
    # A vector lives in the plot that was current when it was made, and
    # every transient opens a new plot. These are made before the first, so
    # they stay in the constant plot and outlast every transient.
    lappend lines "let delay = 0" "let low = 0" "let high = 0" "let skew = 0" "let threshold = 0" "let balance = 0"
    lappend lines "alter @vstart\[pulse\] = \[ 0 $vdd ${start_ps}p ${edge_ps}p ${edge_ps}p ${width_ps}p [expr {4 * $width_ps}]p \]"

    # crossings with equal edges set every window
    lappend lines {*}[stop_lines $vdd] "tran ${step}p ${crossing_stop_ps}p" {*}[count]
    lappend lines {*}[measure t_clock "when v(clock_out)=$half rise=1"]
    lappend lines {*}[measure t_data "when v(data_out)=$half rise=1"]
    lappend lines {*}[measure t_capture "when v(clock_capture)=$half rise=1"]
    lappend lines "let skew = (t_clock - t_data)*1e12" "let capture_delay = (t_capture - t_clock)*1e12"
    lappend lines "let read_s = t_capture + $hold_factor*capture_delay*1e-12" "set read_at = \"\$&read_s\""
    lappend lines "let captured_s = read_s + 10e-12" "set captured_at = \"\$&captured_s\""
    lappend lines "let free_read_s = t_clock + $free_factor*capture_delay*1e-12" "set free_read_at = \"\$&free_read_s\""
    lappend lines "let free_s = free_read_s + 10e-12" "set free_at = \"\$&free_s\""
    lappend lines [echo skew_ps skew] [echo capture_ps capture_delay]

    lappend lines "* threshold of Q"
    lappend lines "let threshold = skew"
    if {$full} {
        set search [list $bracket_ps $bisections]
    } else {
        set search [list $wide_bracket_ps $wide_bisections]
    }
    lappend lines {*}[bisection [captured $vdd $step] "q_read > $half" "q_read <= $half" threshold "Q" {*}$search]
    lappend lines [echo threshold_ps threshold]
    if {!$full} {
        lappend lines "echo \"vdd = $vdd\"" "echo \"transients = \$transients\"" ".endc" ".end"
        return [join $lines \n]\n
    }

    lappend lines "* grants and Q either side of the threshold"
    foreach offset $offsets {
        set tag [tag $offset]
        lappend lines "let delay = threshold + $offset" {*}[transient $vdd $step captured]
        lappend lines {*}[measure t_clock "when v(clock_out)=$half rise=1"]
        lappend lines {*}[measure t_capture "when v(clock_capture)=$half rise=1"]
        lappend lines {*}[measure g1_capture "find v(xlatch.g1) when v(clock_capture)=$half rise=1"]
        lappend lines {*}[measure g2_capture "find v(xlatch.g2) when v(clock_capture)=$half rise=1"]
        lappend lines {*}[measure q_read "find v(q) at=\$read_at"]
        lappend lines {*}[grant_lines g1 grant_g1 $floor] {*}[grant_lines g2 grant_g2 $floor]
        lappend lines "let capture_at = (t_capture - t_clock)*1e12"
        foreach {name vector} {capture_ps capture_at grant_g1_ps grant_g1 grant_g2_ps grant_g2 \
            g1_capture_v g1_capture g2_capture_v g2_capture q_v q_read} {
            lappend lines [echo ${name}_$tag $vector]
        }
    }

    lappend lines "* free arbiter: the capture edge never comes"
    lappend lines "alter vsupply_capture dc = 0"
    lappend lines "let balance = threshold"
    lappend lines {*}[bisection [free $vdd $step] "g1_end < g2_end" "g1_end >= g2_end" balance "the free arbiter" $bracket_ps $bisections]
    lappend lines [echo balance_ps balance]
    foreach offset $offsets {
        set tag [tag $offset]
        lappend lines "let delay = balance + $offset" {*}[transient $vdd $step free]
        lappend lines {*}[measure t_clock "when v(clock_out)=$half rise=1"]
        lappend lines {*}[grant_lines g1 grant_g1 $floor] {*}[grant_lines g2 grant_g2 $floor]
        lappend lines [echo free_g1_ps_$tag grant_g1] [echo free_g2_ps_$tag grant_g2]
    }
    lappend lines "echo \"vdd = $vdd\"" "echo \"transients = \$transients\"" ".endc" ".end"
    return [join $lines \n]\n
}

# The side whose grant fell to the settled level first, with its time, or
# none with -1.
proc resolution::winner {g1 g2} {
    if {$g1 >= 0 && ($g2 < 0 || $g1 <= $g2)} {
        return [list clock $g1]
    }
    if {$g2 >= 0} {
        return [list data $g2]
    }
    return {none -1}
}

# The rows of one corner from the figures of its run, with the failures.
# With the capture in place an input is settled when its lower grant node
# is at the settled level at the capture edge, and its side is that of the
# lower node. Q must be a level on the input's side of the threshold, and
# a settled grant must reach Q. The free arbiter must settle every input
# on its own side of the balance.
proc resolution::judge {result} {
    variable offsets
    variable settled
    variable level
    foreach name [expected] {
        if {![dict exists $result $name]} {
            error "the run gives no $name"
        }
        if {![string is double -strict [dict get $result $name]]} {
            error "the run gives $name as [dict get $result $name]"
        }
    }
    set vdd [dict get $result vdd]
    if {!($vdd > 0)} {
        error "the run gives vdd as $vdd"
    }
    set floor [expr {$settled * $vdd}]
    set rows {}
    set failures {}
    foreach offset $offsets {
        set tag [tag $offset]
        foreach name {capture_ps grant_g1_ps grant_g2_ps g1_capture_v g2_capture_v q_v free_g1_ps free_g2_ps} {
            set $name [dict get $result ${name}_$tag]
        }
        set side [expr {$g1_capture_v <= $g2_capture_v ? "clock" : "data"}]
        set is_settled [expr {min($g1_capture_v, $g2_capture_v) <= $floor}]
        lassign [winner $grant_g1_ps $grant_g2_ps] -> grant_ps
        if {$q_v >= (1 - $level) * $vdd} {
            set q 1
        } elseif {$q_v <= $level * $vdd} {
            set q 0
        } else {
            set q ?
            lappend failures [format "input %s ps: Q reads %.3f V, no level" $offset $q_v]
        }
        if {$q ne "?" && $q != ($offset > 0)} {
            lappend failures [format "input %s ps: Q is %d on the other side of the threshold" $offset $q]
        }
        if {$is_settled && $q ne "?" && $q != ($side eq "clock")} {
            lappend failures [format "input %s ps: the %s grant was settled at the capture edge, and Q is %d" $offset $side $q]
        }
        lassign [winner $free_g1_ps $free_g2_ps] free_side free_ps
        if {$free_side eq "none"} {
            lappend failures [format "input %s ps: no grant of the free arbiter reached %.3f V" $offset $floor]
        } elseif {$free_side ne [expr {$offset > 0 ? "clock" : "data"}]} {
            lappend failures [format "input %s ps: the free arbiter granted the %s side, on the other side of its balance" $offset $free_side]
        }
        lappend rows [dict create offset $offset tag $tag side $side settled $is_settled q $q \
            grant_ps $grant_ps capture_ps $capture_ps g1_v $g1_capture_v g2_v $g2_capture_v \
            free_side $free_side free_ps $free_ps]
    }
    return [list $rows $failures]
}

# The row whose grant settles last. A grant that never reached the settled
# level comes after every one that did, and of those the one with the
# smaller difference of its grant nodes at the capture edge. The first of
# equal rows is kept.
proc resolution::worst {rows} {
    set found ""
    foreach row $rows {
        if {$found eq "" || [later $row $found]} {
            set found $row
        }
    }
    return $found
}

proc resolution::later {row than} {
    set time [dict get $row grant_ps]
    set other [dict get $than grant_ps]
    if {$time < 0 && $other < 0} {
        return [expr {abs([dict get $row g1_v] - [dict get $row g2_v]) < abs([dict get $than g1_v] - [dict get $than g2_v])}]
    }
    if {$time < 0 || $other < 0} {
        return [expr {$time < 0}]
    }
    return [expr {$time > $other}]
}

# Time constants of the free arbiter on each side, from the times at 10
# and 1 ps and at 1 and 0.1 ps.
proc resolution::constants {rows} {
    set times [dict create]
    foreach row $rows {
        dict set times [dict get $row offset] [dict get $row free_ps]
    }
    set constants [dict create]
    foreach {side sign} {below - above {}} {
        foreach {far near} {10 1 1 0.1} {
            foreach key [list $sign$far $sign$near] {
                if {![dict exists $times $key] || [dict get $times $key] < 0} {
                    error "the free arbiter has no grant time at $key ps"
                }
            }
            dict set constants $side $far [expr {([dict get $times $sign$near] - [dict get $times $sign$far]) / log(10)}]
        }
    }
    return $constants
}

proc resolution::print {name result rows} {
    set capture [dict get $result capture_ps]
    puts [format "%s: threshold %.4f ps, free balance %.4f ps (STOP behind START at the sources), crossing skew %.3f ps, capture edge %.1f ps after the clock edge" \
        $name [dict get $result threshold_ps] [dict get $result balance_ps] [dict get $result skew_ps] $capture]
    puts [format "%8s %8s %8s %8s %7s %7s %6s %3s %9s | %8s %8s" input grant capture slack G1 G2 side Q settled free side]
    puts [format "%8s %8s %8s %8s %7s %7s %6s %3s %9s | %8s %8s" ps ps ps ps V V "" "" "" ps ""]
    foreach row $rows {
        dict with row {}
        set grant_text [expr {$grant_ps < 0 ? "never" : [format %.2f $grant_ps]}]
        set slack_text [expr {$grant_ps < 0 ? "-" : [format %.2f [expr {$capture_ps - $grant_ps}]]}]
        set free_text [expr {$free_ps < 0 ? "never" : [format %.2f $free_ps]}]
        puts [format "%8s %8s %8.2f %8s %7.3f %7.3f %6s %3s %9s | %8s %8s" $offset $grant_text $capture_ps $slack_text \
            $g1_v $g2_v $side $q [expr {$settled ? "yes" : "UNSETTLED"}] $free_text $free_side]
    }
}

# The corners of the spec with the names given, in that order.
proc resolution::pick {spec_path names} {
    set spec [cusvern::spec::read $spec_path]
    set chosen {}
    foreach name $names {
        set found ""
        foreach corner [cusvern::spec::derived_corners $spec] {
            if {[dict get $corner name] eq $name} {
                set found $corner
            }
        }
        if {$found eq ""} {
            error "[file tail $spec_path] has no corner $name"
        }
        lappend chosen $found
    }
    return [list [dict get $spec kit] [dict get $spec lsb_ps] $chosen]
}

proc resolution::run {folder jobs label} {
    file mkdir $folder
    cusvern::runner::write_manifest [file join $folder manifest] $jobs
    cusvern::runner::pool [file join $folder manifest] 0 $label
}

proc resolution::resolve {arguments} {
    variable corners
    variable step_ps
    variable settled
    if {[llength $arguments] < 4} {
        error "usage: tclsh benches/latch_resolution.tcl resolve SPEC STAGE_NETLIST LATCH_NETLIST FOLDER \[--step PS\] \[CORNER ...\]"
    }
    set names [lassign $arguments spec stage latch folder]
    set step $step_ps
    if {[lindex $names 0] eq "--step"} {
        set step [lindex $names 1]
        set names [lrange $names 2 end]
        if {![string is double -strict $step] || !($step > 0)} {
            error "--step takes a time step in ps, not '$step'"
        }
    }
    if {[llength $names] == 0} {
        set names $corners
    }
    lassign [pick $spec $names] kit lsb chosen
    set stage [file normalize $stage]
    set latch [file normalize $latch]
    set jobs {}
    foreach corner $chosen {
        lappend jobs [cusvern::runner::job [file join $folder [dict get $corner name]] [deck $corner $stage $latch $kit $step] $kit]
    }
    run $folder $jobs "latch resolution decks"

    set errors {}
    set unsettled {}
    foreach corner $chosen {
        set name [dict get $corner name]
        if {[catch {
            set result [cusvern::runner::result [file join $folder $name] [expected]]
            lassign [judge $result] rows failures
            set worst [worst $rows]
            set constants [constants $rows]
        } message]} {
            lappend errors "Error: latch resolution bench: $name: $message"
            continue
        }
        print $name $result $rows
        set grant [dict get $worst grant_ps]
        puts [format "longest settling at %s: input %s ps, %s" $name [dict get $worst offset] \
            [expr {$grant < 0 ? [format "no grant at %.3f V after the capture edge" [expr {$settled * [dict get $result vdd]}]] : [format "grant at %.2f ps" $grant]}]]
        puts [format "free arbiter time constant at %s, ps: below %.1f (10 to 1 ps) %.1f (1 to 0.1 ps), above %.1f %.1f" $name \
            [dict get $constants below 10] [dict get $constants below 1] [dict get $constants above 10] [dict get $constants above 1]]
        puts ""
        foreach row $rows {
            if {![dict get $row settled]} {
                lappend unsettled "$name [dict get $row offset] ps"
            }
        }
        foreach failure $failures {
            lappend errors "Error: latch resolution bench: $name: $failure"
        }
    }
    if {[llength $unsettled] > 0} {
        puts "grant not settled at the capture edge: [join $unsettled {, }]"
    } else {
        puts "every grant settled at the capture edge"
    }
    foreach line $errors {
        puts $line
    }
    return [expr {[llength $errors] > 0}]
}

# A copy of the latch netlist under the cell name given, with the length of
# the data-side input nmos set in um.
proc resolution::missized {text length cell} {
    variable device
    variable grid_um
    if {![string is double -strict $length] || !($length > 0)} {
        error "the length '$length' is no length in um"
    }
    if {abs($length / $grid_um - round($length / $grid_um)) > 1e-6} {
        error "$length um is off the $grid_um um grid"
    }
    if {[regsub -line {^\.subckt tdc_latch } $text ".subckt $cell " text] != 1} {
        error "the netlist holds no subcircuit tdc_latch"
    }
    set pattern "^($device \[^\\n\]* l=)(\[0-9.\]+)u( .*)\$"
    set found [regexp -all -line -- $pattern $text]
    if {$found != 1} {
        error "the netlist holds [expr {$found ? $found : "no"}] line $device with a length"
    }
    regsub -line -- $pattern $text "\\1[format %g $length]u\\3" text
    return "** $device at $length um by benches/latch_resolution.tcl\n$text"
}

# Mean step of a unit over every code of both banks, and the reach of a
# stage, from a bank sweep.
proc resolution::reach {result size} {
    foreach name [list clock_rise_ps_p0 clock_rise_ps_p$size data_rise_ps_p0 data_rise_ps_m$size] {
        if {![dict exists $result $name]} {
            error "the bank sweep gives no $name"
        }
        if {![string is double -strict [dict get $result $name]]} {
            error "the bank sweep gives $name as [dict get $result $name]"
        }
    }
    set clock [expr {([dict get $result clock_rise_ps_p$size] - [dict get $result clock_rise_ps_p0]) / $size}]
    set data [expr {([dict get $result data_rise_ps_m$size] - [dict get $result data_rise_ps_p0]) / $size}]
    set step [expr {($clock + $data) / 2}]
    return [dict create clock_step_ps $clock data_step_ps $data step_ps $step reach_ps [expr {$size * $step}]]
}

# The least length whose threshold moves by at least the need and its margin,
# from a dict of length to shift.
proc resolution::least {shifts need} {
    variable margin
    set found ""
    foreach length [lsort -real [dict keys $shifts]] {
        if {abs([dict get $shifts $length]) >= (1 + $margin) * $need} {
            set found $length
            break
        }
    }
    return $found
}

proc resolution::missized_run {arguments} {
    variable device
    variable nominal
    variable step_ps
    variable margin
    if {[llength $arguments] < 5} {
        error "usage: tclsh benches/latch_resolution.tcl missized SPEC STAGE_NETLIST LATCH_NETLIST FOLDER LENGTH ..."
    }
    set lengths [lassign $arguments spec stage latch folder]
    foreach length $lengths {
        if {![string is double -strict $length] || !($length > 0)} {
            error "the length '$length' is no length in um"
        }
    }
    lassign [pick $spec [list $nominal]] kit lsb chosen
    set corner [lindex $chosen 0]
    set stage [file normalize $stage]
    set latch [file normalize $latch]
    set size [cusvern::bench::bank_size [cusvern::bench::ports $stage tdc_stage]]

    set file [open $latch]
    set text [read $file]
    close $file
    set drawn [regexp -inline -line -- "^$device \[^\\n\]* l=(\[0-9.\]+)u" $text]
    if {[llength $drawn] != 2} {
        error "the netlist holds no line $device with a length"
    }
    set drawn [lindex $drawn 1]
    set lengths [lsort -real -unique [concat $drawn $lengths]]

    file mkdir $folder
    set jobs [list [cusvern::runner::job [file join $folder bank] [cusvern::bench::bank_deck $corner [list $stage $latch] $kit] $kit]]
    foreach length $lengths {
        set copy [file join $folder [format "latch_l%d.spice" [expr {round($length * 1000)}]]]
        set file [open $copy w]
        puts -nonewline $file [missized $text $length tdc_latch_missized]
        close $file
        set deck [deck $corner $stage [file normalize $copy] $kit $step_ps 0 tdc_latch_missized]
        # the stage and its neighbours keep the drawn latch
        set deck [string map [list ".include $stage\n" ".include $stage\n.include $latch\n"] $deck]
        lappend jobs [cusvern::runner::job [file join $folder [format "l%d" [expr {round($length * 1000)}]]] $deck $kit]
    }
    run $folder $jobs "latch threshold searches"

    set bank [cusvern::runner::result [file join $folder bank] [cusvern::bench::bank_expected $size]]
    set figures [reach $bank $size]
    set need [expr {[dict get $figures reach_ps] + $lsb / 2.0}]
    puts [format "mean step at %s %.4f ps (clock bank %.4f, data bank %.4f), reach of %d units %.2f ps, reach plus half an LSB %.2f ps, with %g %% margin %.2f ps" \
        $nominal [dict get $figures step_ps] [dict get $figures clock_step_ps] [dict get $figures data_step_ps] \
        $size [dict get $figures reach_ps] $need [expr {100 * $margin}] [expr {(1 + $margin) * $need}]]
    set thresholds [dict create]
    set skews [dict create]
    foreach length $lengths {
        set result [cusvern::runner::result [file join $folder [format "l%d" [expr {round($length * 1000)}]]] [expected 0]]
        dict set thresholds $length [dict get $result threshold_ps]
        dict set skews $length [dict get $result skew_ps]
    }
    # the shift at the pins leaves out the delay that the longer gate adds to the data node
    set shifts [dict create]
    puts [format "%8s %10s %8s %8s %13s" "$device" threshold skew shift "shift at pins"]
    puts [format "%8s %10s %8s %8s %13s" um ps ps ps ps]
    foreach length $lengths {
        set shift [expr {[dict get $thresholds $length] - [dict get $thresholds $drawn]}]
        set pins [expr {$shift - [dict get $skews $length] + [dict get $skews $drawn]}]
        dict set shifts $length $shift
        puts [format "%8s %10.4f %8.4f %8.3f %13.3f" $length [dict get $thresholds $length] [dict get $skews $length] $shift $pins]
    }
    set found [least $shifts $need]
    if {$found eq ""} {
        puts "Error: latch resolution bench: no length tried moves the threshold by [format %.2f [expr {(1 + $margin) * $need}]] ps"
        return 1
    }
    puts [format "least length tried that moves the threshold by more than %.2f ps: %s um (%.2f ps)" \
        [expr {(1 + $margin) * $need}] $found [dict get $shifts $found]]
    return 0
}

proc resolution::main {arguments} {
    set arguments [lassign $arguments command]
    if {[catch {
        switch -- $command {
            resolve { set status [resolve $arguments] }
            missized { set status [missized_run $arguments] }
            default { error "usage: tclsh benches/latch_resolution.tcl resolve|missized ..." }
        }
    } message]} {
        puts "Error: latch resolution bench: $message"
        return 1
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [resolution::main $::argv]
}
