kispdh peak: held-peak error near 1.25 V, then at 2.6, 0.4, 2.0 and 1.0 V, each small peak right after a large one
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* DETECTOR PULSES
* The first capture is a 100 fC pulse, judged like the others, whose shaper peak also gives the charge gain.
* The four pulses after it are unit shapes scaled by DC sources in fC, which the control block sets from that
* gain while the run is stopped, so that one run does both.
icalibrate vdd_pin det pulse(0 {100f/(pulse_width+2n)} 8.5u 2n 2n {pulse_width} 1)
vshape1 shape1 0 pulse(0 1 19.5u 2n 2n {pulse_width} 1)
vshape2 shape2 0 pulse(0 1 30.5u 2n 2n {pulse_width} 1)
vshape3 shape3 0 pulse(0 1 41.5u 2n 2n {pulse_width} 1)
vshape4 shape4 0 pulse(0 1 52.5u 2n 2n {pulse_width} 1)
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
bpulses vdd_pin det i = {1f/(pulse_width+2n)} * (v(q1)*v(shape1) + v(q2)*v(shape2) + v(q3)*v(shape3)
+ + v(q4)*v(shape4))

* MICROCONTROLLER
* the ADC capacitor starts each read from the far end of the range
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 pwl(0 2.6 16u 2.6 16.01u 0.4 27u 0.4 27.01u 2.6 38u 2.6 38.01u 0.4 49u 0.4 49.01u 2.6)

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15

save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout)

* CALIBRATION
stop when time > 11.5u
tran 5n 56.5u 0 20n
meas tran cal_base avg v(xchip.xanalog.shaper_out) from=8.2u to=8.48u
meas tran cal_top max v(xchip.xanalog.shaper_out) from=8.5u to=11.5u
let gain = (cal_top - cal_base) / 100
let charge_gain_mv_per_fc = 1e3 * gain
print charge_gain_mv_per_fc
let q = (2.6 - cal_base) / gain
alter vq1 dc=$&q
let q = (0.4 - cal_base) / gain
alter vq2 dc=$&q
let q = (2.0 - cal_base) / gain
alter vq3 dc=$&q
let q = (1.0 - cal_base) / gain
alter vq4 dc=$&q

* FOUR CALIBRATED PULSES
delete all
resume
let det = i(vdet)
let inj = v(xchip.inj)
let shaper = v(xchip.xanalog.shaper_out)
let hold = v(xchip.xanalog.xpdh.hold)
let sample = v(xmcu.sample)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.dat det inj shaper hold v(out) v(adc) v(valid) sample v(timeout)
rusage all
.endc
.end
