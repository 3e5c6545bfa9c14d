latch hold: tdc_latch output after its clocks fall and after a narrow data pulse, at tt

.lib cornerMOSlv.lib mos_tt
.include tdc_latch.spice
.temp 27
.param vdd=1.2

vsupply vdd 0 {vdd}

* every case starts with a leading conversion of the other decision, so Q
* must move, and K rises 130 ps after C, about two stage delays at tt

* case a: clock first, then C and K fall while D stays high
vclock_a clock_a 0 pwl(0 0 90p 0 110p {vdd} 390p {vdd} 410p 0 1090p 0 1110p {vdd} 1990p {vdd} 2010p 0)
vcapture_a capture_a 0 pwl(0 0 220p 0 240p {vdd} 520p {vdd} 540p 0 1220p 0 1240p {vdd} 2120p {vdd} 2140p 0)
vdata_a data_a 0 pwl(0 0 60p 0 80p {vdd} 390p {vdd} 410p 0 1120p 0 1140p {vdd} 2990p {vdd} 3010p 0)
xlatch_a clock_a data_a capture_a q_a vdd 0 tdc_latch

* case b: a data pulse from 20 ps before C rises until 50 ps after K rises
vclock_b clock_b 0 pwl(0 0 90p 0 110p {vdd} 390p {vdd} 410p 0 1090p 0 1110p {vdd} 1990p {vdd} 2010p 0)
vcapture_b capture_b 0 pwl(0 0 220p 0 240p {vdd} 520p {vdd} 540p 0 1220p 0 1240p {vdd} 2120p {vdd} 2140p 0)
vdata_b data_b 0 pwl(0 0 120p 0 140p {vdd} 390p {vdd} 410p 0 1070p 0 1090p {vdd} 1270p {vdd} 1290p 0)
xlatch_b clock_b data_b capture_b q_b vdd 0 tdc_latch

* case c: a data pulse from 20 ps before C rises until 100 ps before K rises,
* so the grant passes to C before the capture edge
vclock_c clock_c 0 pwl(0 0 90p 0 110p {vdd} 390p {vdd} 410p 0 1090p 0 1110p {vdd} 1990p {vdd} 2010p 0)
vcapture_c capture_c 0 pwl(0 0 220p 0 240p {vdd} 520p {vdd} 540p 0 1220p 0 1240p {vdd} 2120p {vdd} 2140p 0)
vdata_c data_c 0 pwl(0 0 60p 0 80p {vdd} 390p {vdd} 410p 0 1070p 0 1090p {vdd} 1120p {vdd} 1140p 0)
xlatch_c clock_c data_c capture_c q_c vdd 0 tdc_latch

.control
tran 1p 2.6n

* a failed measure leaves its sentinel, which no node voltage can reach
let q_a_lead_v = -1
let q_a_held_v = -1
let q_a_after_clock_fall_v = -1
let q_b_lead_v = -1
let q_b_after_pulse_v = -1
let q_b_after_clock_fall_v = -1
let q_c_lead_v = -1
let q_c_after_pulse_v = -1
meas tran q_a_lead_v find v(q_a) at=900p > /dev/null
meas tran q_a_held_v find v(q_a) at=1.9n > /dev/null
meas tran q_a_after_clock_fall_v find v(q_a) at=2.5n > /dev/null
meas tran q_b_lead_v find v(q_b) at=900p > /dev/null
meas tran q_b_after_pulse_v find v(q_b) at=1.9n > /dev/null
meas tran q_b_after_clock_fall_v find v(q_b) at=2.5n > /dev/null
meas tran q_c_lead_v find v(q_c) at=900p > /dev/null
meas tran q_c_after_pulse_v find v(q_c) at=1.9n > /dev/null
if q_a_lead_v < -0.5 or q_a_held_v < -0.5 or q_a_after_clock_fall_v < -0.5 or q_b_lead_v < -0.5
  echo "Error: latch hold: a measure of Q failed"
  quit 1
end
if q_b_after_pulse_v < -0.5 or q_b_after_clock_fall_v < -0.5 or q_c_lead_v < -0.5 or q_c_after_pulse_v < -0.5
  echo "Error: latch hold: a measure of Q failed"
  quit 1
end

echo "q_a_lead_v = $&q_a_lead_v"
echo "q_a_held_v = $&q_a_held_v"
echo "q_a_after_clock_fall_v = $&q_a_after_clock_fall_v"
echo "q_b_lead_v = $&q_b_lead_v"
echo "q_b_after_pulse_v = $&q_b_after_pulse_v"
echo "q_b_after_clock_fall_v = $&q_b_after_clock_fall_v"
echo "q_c_lead_v = $&q_c_lead_v"
echo "q_c_after_pulse_v = $&q_c_after_pulse_v"
.endc

.end
