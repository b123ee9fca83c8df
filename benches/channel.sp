kispdh channel: wake, a small pulse, a test injection requested while armed, a large pulse after re-arm
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice
.param t_small=8.5u t_test=20u t_large=32.5u
.param q_small=15f q_large=230f

* DETECTOR PULSES
idet_small vdd_pin det pulse(0 {q_small/(pulse_width+2n)} {t_small} 2n 2n {pulse_width} 1)
idet_large vdd_pin det pulse(0 {q_large/(pulse_width+2n)} {t_large} 2n 2n {pulse_width} 1)

* MICROCONTROLLER
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 pwl(0 2.6 {t_test} 2.6 {t_test+10n} 0.4)

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout) v(ready)
tran 5n 37.5u 0 20n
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
