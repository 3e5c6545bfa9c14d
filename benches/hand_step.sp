hand check of the unit step: clock element delay slope on its inner node and unit threshold at tt

.lib cornerMOSlv.lib mos_tt
.include tdc_stage.spice
.include tdc_latch.spice
.temp 27
.param vdd=1.2 load=0

vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 20p 0 40p {vdd})

xdriver start clock_in start data_in
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage
xdut clock_in clock_out data_in data_out
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage
xload clock_out clock_next data_out data_next
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage

* two extra clock elements at code 0, the latch's capture clock on clock node k+2
xcapture clock_next clock_capture 0 data_capture
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage
xcapture_next clock_capture clock_capture_next 0 data_capture_next
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tdc_stage
xlatch_out clock_out data_out clock_capture sample_out vdd 0 tdc_latch
* the latch two stages back, captured on the output of the stage under test
xlatch_before start start clock_out sample_before vdd 0 tdc_latch

* ideal load on the inner node for the slope only, never part of a signed-off block
cload xdut.cm 0 {load*1f}

* lone unit for its threshold
xunit unit_drain unit_gate 0 0 sg13_lv_nmos w=0.3u l=0.2u
vunit_drain unit_drain 0 0.05
vunit_gate unit_gate 0 0

.control
let loads = vector(5)
let delays = vector(5)
let index = 0
foreach load 0 1 2 3 4
  alterparam load = $load
  reset
  tran 0.5p 600p
  meas tran delay trig v(clock_in) val=0.6 rise=1 targ v(clock_out) val=0.6 rise=1
  let loads[index] = $load
  let delays[index] = delay*1e12
  let index = index + 1
end

* least-squares line through the five points
let mean_load = mean(loads)
let mean_delay = mean(delays)
let slope = mean((loads - mean_load)*(delays - mean_delay))/mean((loads - mean_load)^2)
let intercept = mean_delay - slope*mean_load
echo "slope_ps_per_ff $&slope intercept_ps $&intercept"

* threshold by linear extrapolation at the greatest transconductance
dc vunit_gate 0 1.2 0.005
let current = -i(vunit_drain)
let gm = deriv(current)
let peak = vecmax(gm)
let index = 0
while gm[index] < peak
  let index = index + 1
end
let vth = v(unit_gate)[index] - current[index]/peak - 0.025
echo "unit_vth_v $&vth"
.endc
.end
