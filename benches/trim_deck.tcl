# usage: tclsh benches/trim_deck.tcl SIZING > build/benches/trim.sp

source [file join [file dirname [file normalize [info script]]] trim_steps.tcl]

proc trim::deck {sizing} {
    set units [units $sizing]
    set skew [dict get [cusvern::sizing::read $sizing {skew_units}] skew_units]
    if {![regexp {^[-+]?[0-9]+$} $skew]} {
        error "$sizing sets skew_units to '$skew', which is no whole number"
    }

    set lines {}
    lappend lines "trim bench: delay of one tdc_stage over every code of both trim banks"
    lappend lines "* written by benches/trim_deck.tcl from $sizing, trim_n = $units, skew_units = $skew"
    lappend lines "" ".param vdd=1.2" ""
    # the supply net is not called vdd, because ngspice reads a net of a long
    # subcircuit line that shares a parameter's name as that parameter
    lappend lines "vsupply vpwr 0 {vdd}"
    lappend lines "vstart start 0 pulse(0 {vdd} 20p 20p 20p 10n 20n)"

    # enable nets of the stage under test, most significant first
    set clock_enables {}
    set data_enables {}
    set tied {}
    for {set unit [expr {$units - 1}]} {$unit >= 0} {incr unit -1} {
        lappend clock_enables tc$unit
        lappend data_enables td$unit
        lappend tied vpwr
    }

    # Each latch takes its capture clock from clock node k+2, so two clock
    # elements follow the load at code 0 with their data input at VSS, as
    # the converter's two extra clock elements after its last stage.
    set stages [list \
        xdriver {start clock_in start data_in} $tied $tied "driver, stage under test and load, as in the converter" \
        xdut {clock_in clock_out data_in data_out} $clock_enables $data_enables "" \
        xload {clock_out clock_next data_out data_next} $tied $tied "" \
        xcapture {clock_next clock_capture 0 data_capture} $tied $tied "two extra clock elements for the captures" \
        xcapture_next {clock_capture clock_capture_next 0 data_capture_next} $tied $tied ""]
    foreach {name nodes clock data title} $stages {
        if {$title ne ""} {
            lappend lines "" "* $title"
        }
        lappend lines "$name [join $nodes]"
        foreach bank [list $clock $data] {
            for {set first 0} {$first < $units} {incr first 16} {
                lappend lines "+ [join [lrange $bank $first [expr {$first + 15}]]]"
            }
        }
        lappend lines "+ vpwr 0 tdc_stage"
    }

    lappend lines "" "* one latch on every node pair, captured on clock node k+2"
    lappend lines "xlatch_in clock_in data_in clock_next sample_in vpwr 0 tdc_latch"
    lappend lines "xlatch_out clock_out data_out clock_capture sample_out vpwr 0 tdc_latch"
    lappend lines "xlatch_next clock_next data_next clock_capture_next sample_next vpwr 0 tdc_latch"
    lappend lines "* the latch two stages back, captured on the output of the stage under test"
    lappend lines "xlatch_before start start clock_out sample_before vpwr 0 tdc_latch"

    foreach bank {tc td} title {"clock bank enables" "data bank enables"} {
        lappend lines "" "* $title"
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend lines "v$bank$unit $bank$unit 0 {vdd}"
        }
    }

    set enables {
  * a unit is enabled with its line at VSS
  let unit = 0
  while unit < units
    if unit < code
      alter vtc$&unit dc = 0
    else
      alter vtc$&unit dc = supply
    end
    if unit < -code
      alter vtd$&unit dc = 0
    else
      alter vtd$&unit dc = supply
    end
    let unit = unit + 1
  end}

    lappend lines "" [string map [list @UNITS@ $units @ENABLES@ $enables] {.control
let units = @UNITS@
let supply = @vsupply[dc]
let half = supply/2
let settled = 0.9*supply
let released = 0.1*supply

* Vectors made after a transient belong to its plot and are gone from the
* next, so whatever the sweep carries over is made here first.
let start_fall = 0
let start_width = 0
let stop_at = 0

* Both outputs settle last at one end of the code range, so START is held
* high there until they have settled, and it falls 10 ps after the later of
* them in every transient of the sweep.
stop when v(clock_out) > $&settled when v(data_out) > $&settled
foreach side -1 1
  let code = $side*units
@ENABLES@

  tran 1p 2n 0 1p

  * drop the meas printout, since signoff reads every "name = value" line as
  * a figure, and catch a failed measure by its sentinel instead
  let clock_settled = -1
  let data_settled = -1
  meas tran clock_settled when v(clock_out)=$&settled rise=1 > /dev/null
  meas tran data_settled when v(data_out)=$&settled rise=1 > /dev/null
  if clock_settled <= 0 or data_settled <= 0
    echo "Error: trim code $&code: an output did not settle"
    quit 1
  end
  if clock_settled > start_fall
    let start_fall = clock_settled
  end
  if data_settled > start_fall
    let start_fall = data_settled
  end
end

* START has risen by 40 ps
let start_fall = start_fall + 10e-12
let start_width = start_fall - 40e-12
alter @vstart[pulse] = [ 0 $&supply 20p 20p 20p $&start_width 20n ]
let stop_at = 4*start_fall

* end each transient once both outputs have fallen back
delete all
stop when time > $&start_fall when v(clock_out) < $&released when v(data_out) < $&released

let code = -units
while code <= units
@ENABLES@

  tran 1p $&stop_at 0 1p

  let clock_delay = -1
  let data_delay = -1
  let data_fall = -1
  let clock_settled = -1
  let data_settled = -1
  meas tran clock_delay trig v(clock_in) val=$&half rise=1 targ v(clock_out) val=$&half rise=1 > /dev/null
  meas tran data_delay trig v(data_in) val=$&half rise=1 targ v(data_out) val=$&half rise=1 > /dev/null
  meas tran data_fall trig v(data_in) val=$&half fall=1 targ v(data_out) val=$&half fall=1 > /dev/null
  meas tran clock_settled when v(clock_out)=$&settled rise=1 > /dev/null
  meas tran data_settled when v(data_out)=$&settled rise=1 > /dev/null
  if clock_delay <= 0 or data_delay <= 0 or data_fall <= 0
    echo "Error: trim code $&code: an output edge did not cross VDD/2"
    quit 1
  end
  if clock_settled <= 0 or data_settled <= 0 or clock_settled > start_fall or data_settled > start_fall
    echo "Error: trim code $&code: an output had not settled when START fell"
    quit 1
  end
  echo "trim_code $&code clock $&clock_delay data $&data_delay data_fall $&data_fall"

  let code = code + 1
end
.endc

.end}]
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh benches/trim_deck.tcl SIZING"
        exit 1
    }
    if {[catch {trim::deck [lindex $::argv 0]} deck]} {
        puts stderr "Error: trim deck: $deck"
        exit 1
    }
    puts $deck
}
