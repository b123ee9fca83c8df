kispdh sequence: a pile-up at READ entry, power-down during a capture, and the first capture after wake
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* EVENTS
* The first pulse is read from about 10.08 us. The second reaches the hold in the last cycles before READ, so
* the comparator rises after the quiet count has run out and the capture must be discarded. enable falls
* while the third pulse is written and rises 0.35 us later. The fourth pulse is the first capture after wake.
.param t_first=8.5u t_second=9.9u t_third=17.0u t_fourth=25.1u
.param t_disable=17.15u enable_period=17.3u
idet_first 0 det pulse(0 {75f/(pulse_width+2n)} {t_first} 2n 2n {pulse_width} 1)
idet_second 0 det pulse(0 {95f/(pulse_width+2n)} {t_second} 2n 2n {pulse_width} 1)
idet_third 0 det pulse(0 {150f/(pulse_width+2n)} {t_third} 2n 2n {pulse_width} 1)
idet_fourth 0 det pulse(0 {95f/(pulse_width+2n)} {t_fourth} 2n 2n {pulse_width} 1)

* MICROCONTROLLER
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 2.6

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout) v(enable)
tran 5n 28.9u 0 20n
let det = i(vdet)
let inj = v(xchip.inj)
let shaper = v(xchip.xanalog.shaper_out)
let hold = v(xchip.xanalog.xpdh.hold)
let sample = v(xmcu.sample)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.dat det inj shaper hold v(out) v(adc) v(valid) sample v(timeout) v(enable)
.endc
.end
