kispdh peak: held-peak error at 2.6, 0.4, 2.0, 1.0 and 1.5 V, each small peak right after a large one
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice
.param q_cal=100f q1=0 q2=0 q3=0 q4=0 q5=0

* DETECTOR PULSES
* The calibration run has only the 100 fC pulse, 0.35 us after the baseline switch opens, and the charges
* of the five pulses come from its gain.
icalibrate 0 det pulse(0 {q_cal/(pulse_width+2n)} 4.8u 2n 2n {pulse_width} 1)
ipulse1 0 det pulse(0 {q1/(pulse_width+2n)} 8.5u 2n 2n {pulse_width} 1)
ipulse2 0 det pulse(0 {q2/(pulse_width+2n)} 19.5u 2n 2n {pulse_width} 1)
ipulse3 0 det pulse(0 {q3/(pulse_width+2n)} 30.5u 2n 2n {pulse_width} 1)
ipulse4 0 det pulse(0 {q4/(pulse_width+2n)} 41.5u 2n 2n {pulse_width} 1)
ipulse5 0 det pulse(0 {q5/(pulse_width+2n)} 52.5u 2n 2n {pulse_width} 1)

* MICROCONTROLLER
* the ADC capacitor starts each read from the far end of the range
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 pwl(0 0.4 16u 0.4 16.01u 2.6 27u 2.6 27.01u 0.4 38u 0.4 38.01u 2.6 49u 2.6 49.01u 0.4)

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1 and triple the time points
set xtrtol=7

* CALIBRATION
save v(xchip.xanalog.shaper_out)
tran 5n 7u 0 20n
meas tran cal_base avg v(xchip.xanalog.shaper_out) from=4.6u to=4.78u
meas tran cal_top max v(xchip.xanalog.shaper_out) from=4.8u to=7u
let gain = (cal_top - cal_base) / 100e-15
let charge_gain_mv_per_fc = gain * 1e-12
print charge_gain_mv_per_fc
let q = (2.6 - cal_base) / gain
alterparam q1 = $&q
let q = (0.4 - cal_base) / gain
alterparam q2 = $&q
let q = (2.0 - cal_base) / gain
alterparam q3 = $&q
let q = (1.0 - cal_base) / gain
alterparam q4 = $&q
let q = (1.5 - cal_base) / gain
alterparam q5 = $&q
alterparam q_cal = 0
reset

* FIVE PULSES
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout)
tran 5n 56.5u 0 20n
let det = i(vdet)
let inj = v(xchip.inj)
let shaper = v(xchip.xanalog.shaper_out)
let hold = v(xchip.xanalog.xpdh.hold)
let sample = v(xmcu.sample)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.dat det inj shaper hold v(out) v(adc) v(valid) sample v(timeout)
.endc
.end
