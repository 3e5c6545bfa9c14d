latch hold: tdc_latch output after the clock falls and after a narrow data pulse, at tt

.lib cornerMOSlv.lib mos_tt
.include tdc_latch.spice
.temp 27
.param vdd=1.2

vsupply vdd 0 {vdd}

* case a: clock first, then the clock falls while data stays high
vclock_a clock_a 0 pwl(0 0 90p 0 110p {vdd} 990p {vdd} 1010p 0)
vdata_a data_a 0 pwl(0 0 120p 0 140p {vdd} 1990p {vdd} 2010p 0)
xlatch_a clock_a data_a q_a vdd 0 tdc_latch

* case b: a 40 ps data pulse that starts before the clock and ends inside it
* Q of the sense-amplifier latch moves about 180 ps after C rises, so
* q_b_decided_v at 115 ps still shows the state Q took at the operating point
vclock_b clock_b 0 pwl(0 0 90p 0 110p {vdd} 1990p {vdd} 2010p 0)
vdata_b data_b 0 pwl(0 0 70p 0 90p {vdd} 110p {vdd} 130p 0)
xlatch_b clock_b data_b q_b vdd 0 tdc_latch

.control
tran 1p 1.6n

* a failed measure leaves its sentinel, which no node voltage can reach
let q_a_held_v = -1
let q_a_after_clock_fall_v = -1
let q_b_decided_v = -1
let q_b_after_pulse_v = -1
meas tran q_a_held_v find v(q_a) at=900p > /dev/null
meas tran q_a_after_clock_fall_v find v(q_a) at=1.5n > /dev/null
meas tran q_b_decided_v find v(q_b) at=115p > /dev/null
meas tran q_b_after_pulse_v find v(q_b) at=1n > /dev/null
if q_a_held_v < -0.5 or q_a_after_clock_fall_v < -0.5 or q_b_decided_v < -0.5 or q_b_after_pulse_v < -0.5
  echo "Error: latch hold: a measure of Q failed"
  quit 1
end

echo "q_a_held_v = $&q_a_held_v"
echo "q_a_after_clock_fall_v = $&q_a_after_clock_fall_v"
echo "q_b_decided_v = $&q_b_decided_v"
echo "q_b_after_pulse_v = $&q_b_after_pulse_v"
.endc

.end
