trim bench: delay of one tdc_stage over every code of both trim banks

.param vdd=1.2

vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 20p 0 40p {vdd})

* driver, stage under test and load, as in the converter
xdriver start clock_in start data_in
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage
xdut clock_in clock_out data_in data_out
+ tc15 tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0
+ vdd 0 tdc_stage
xload clock_out clock_next data_out data_next
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage

* one latch on every node pair
xlatch_in clock_in data_in sample_in vdd 0 tdc_latch
xlatch_out clock_out data_out sample_out vdd 0 tdc_latch
xlatch_next clock_next data_next sample_next vdd 0 tdc_latch

* clock bank enables
vtc0 tc0 0 {vdd}
vtc1 tc1 0 {vdd}
vtc2 tc2 0 {vdd}
vtc3 tc3 0 {vdd}
vtc4 tc4 0 {vdd}
vtc5 tc5 0 {vdd}
vtc6 tc6 0 {vdd}
vtc7 tc7 0 {vdd}
vtc8 tc8 0 {vdd}
vtc9 tc9 0 {vdd}
vtc10 tc10 0 {vdd}
vtc11 tc11 0 {vdd}
vtc12 tc12 0 {vdd}
vtc13 tc13 0 {vdd}
vtc14 tc14 0 {vdd}
vtc15 tc15 0 {vdd}

* data bank enables
vtd0 td0 0 {vdd}
vtd1 td1 0 {vdd}
vtd2 td2 0 {vdd}
vtd3 td3 0 {vdd}
vtd4 td4 0 {vdd}
vtd5 td5 0 {vdd}
vtd6 td6 0 {vdd}
vtd7 td7 0 {vdd}
vtd8 td8 0 {vdd}
vtd9 td9 0 {vdd}
vtd10 td10 0 {vdd}
vtd11 td11 0 {vdd}
vtd12 td12 0 {vdd}
vtd13 td13 0 {vdd}
vtd14 td14 0 {vdd}
vtd15 td15 0 {vdd}

.control
let units = 16
let supply = @vsupply[dc]
let half = supply/2
let settled = 0.9*supply

* end each transient once both outputs have risen
stop when v(clock_out) > $&settled when v(data_out) > $&settled

let code = -units
while code <= units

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
  end

  tran 1p 2n 0 1p

  * drop the meas printout, since signoff reads every "name = value" line as
  * a figure, and catch a failed measure by its sentinel instead
  let clock_delay = -1
  let data_delay = -1
  meas tran clock_delay trig v(clock_in) val=$&half rise=1 targ v(clock_out) val=$&half rise=1 > /dev/null
  meas tran data_delay trig v(data_in) val=$&half rise=1 targ v(data_out) val=$&half rise=1 > /dev/null
  if clock_delay <= 0 or data_delay <= 0
    echo "Error: trim code $&code: an output edge did not cross VDD/2"
    quit 1
  end
  echo "trim_code $&code clock $&clock_delay data $&data_delay"

  let code = code + 1
end
.endc

.end
