kispdh test: one injection requested before the channel arms
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice
.param t_test=5u

* MICROCONTROLLER
idle vdd_pin det 0
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 0.4

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout)
* the run ends just after the ADC switch opens, 12.08 us in at ss_cold, the latest corner
tran 5n 12.3u 0 20n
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
