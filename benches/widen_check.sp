widen check: window from the clock rise to the data fall before and after one tdc_stage at code 16, tt

.lib cornerMOSlv.lib mos_tt
.include tdc_stage.spice
.include tdc_latch.spice
.option seed=1
.temp 27
.param vdd=1.2

* the supply net is not called vdd, as in the trim bench
vsupply vpwr 0 {vdd}

* one pulse on both lines, high until both outputs have settled
vstart start 0 pulse(0 {vdd} 20p 20p 20p 600p 2n)

* code 16: every clock unit enabled (line at VSS), every data unit disabled
xdriver start clock_in start data_in
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr 0 tdc_stage
xdut clock_in clock_out data_in data_out
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr 0 tdc_stage
xload clock_out clock_next data_out data_next
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr 0 tdc_stage

* two extra clock elements at code 0, as in the trim bench
xcapture clock_next clock_capture 0 data_capture
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr 0 tdc_stage
xcapture_next clock_capture clock_capture_next 0 data_capture_next
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr 0 tdc_stage

* each latch captures on clock node k+2
xlatch_in clock_in data_in clock_next sample_in vpwr 0 tdc_latch
xlatch_out clock_out data_out clock_capture sample_out vpwr 0 tdc_latch
xlatch_next clock_next data_next clock_capture_next sample_next vpwr 0 tdc_latch
* the latch two stages back, captured on the output of the stage under test
xlatch_before start start clock_out sample_before vpwr 0 tdc_latch

.control
tran 1p 1.6n 0 1p

let supply = @vsupply[dc]
let half = supply/2
let settled = 0.9*supply

* a failed measure leaves its sentinel, which no crossing time can reach
let clock_in_rise = -1
let clock_out_rise = -1
let data_in_fall = -1
let data_out_fall = -1
let clock_out_settled = -1
let data_out_settled = -1
meas tran clock_in_rise when v(clock_in)=$&half rise=1 > /dev/null
meas tran clock_out_rise when v(clock_out)=$&half rise=1 > /dev/null
meas tran data_in_fall when v(data_in)=$&half fall=1 > /dev/null
meas tran data_out_fall when v(data_out)=$&half fall=1 > /dev/null
meas tran clock_out_settled when v(clock_out)=$&settled rise=1 > /dev/null
meas tran data_out_settled when v(data_out)=$&settled rise=1 > /dev/null
if clock_in_rise < 0 or clock_out_rise < 0 or data_in_fall < 0 or data_out_fall < 0
  echo "Error: widen check: an edge did not cross VDD/2"
  quit 1
end

* START falls after its delay, rise and width
let start = @vstart[pulse]
let start_fall = start[2] + start[3] + start[5]
if clock_out_settled < 0 or data_out_settled < 0 or clock_out_settled > start_fall or data_out_settled > start_fall
  echo "Error: widen check: an output had not settled when START fell"
  quit 1
end

let input_window_ps = (data_in_fall - clock_in_rise)*1e12
let output_window_ps = (data_out_fall - clock_out_rise)*1e12
let widening_ps = output_window_ps - input_window_ps
echo "code = 16"
echo "input_window_ps = $&input_window_ps"
echo "output_window_ps = $&output_window_ps"
echo "widening_ps = $&widening_ps"
.endc

.end
